gosmix model, bpsk at -30 dbm on an rf carrier above the lo (bits and carrier set by the record)
.include bench/environment.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vpd pd 0 0
vready ready 0 {vdd}

brf rf_src 0 v = 20m * v(bits) * sin(2 * pi * carrier * time)
xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50

n1 rf lo pd ready ifp ifn vdd 0 gosmix
xloadp ifp lp if_load
xloadn ifn ln if_load

.save v(lp) v(ln)
.tran 0.5p {stop} 0 0.5p

.control
set num_threads=1
run
let out = v(lp) - v(ln)
set wr_singlescale
set wr_vecnames
wrdata model_eye.dat out
.endc
.end
