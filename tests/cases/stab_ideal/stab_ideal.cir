* ideal two-stage loop with a double-injection probe
.param gm1=2m r1=10k c1=1.6p gm2=5m r2=1k c2=0.2p rs=200 ri=2k ci=0.5p

* probe: voltage source + at the loop input r, current injected into r
vprobe r l dc 0 ac 1
iprobe 0 r dc 0 ac 0

* inverting stage
g1 n1 0 r 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}

* non-inverting stage with a series output resistor
g2 0 n2 n1 0 {gm2}
r2 n2 0 {r2}
c2 n2 0 {c2}
rs n2 l {rs}

* loop input load
ri r 0 {ri}
ci r 0 {ci}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e5 1e11
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1e5 1e11
let ideal_v1 = ac1.v(r)
let ideal_i1 = ac1.i(vprobe)
let ideal_v2 = ac2.v(r)
let ideal_i2 = ac2.i(vprobe)
wrdata stab.dat ideal_v1 ideal_i1 ideal_v2 ideal_i2
echo "loops = ideal" > stab.par
quit
.endc
.end
