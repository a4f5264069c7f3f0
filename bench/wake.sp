gosmix wake-up from a steady power-down, rf and lo quiescent
.include spice/gosmix_quadtia.spice
.include spice/gosmix_core.spice
.include spice/gosmix.spice
.include bench/environment.spice
.include bench/wake_setup.spice
* gear with reltol 1e-3 stopped the fast_cold run at a clock edge in the overlap with 'timestep
* too small' at node iref, and trapezoidal integration rang and stopped the slow_cold run at node
* clk after bias_en, both with an ideal stand-in for the detector; with reltol 1e-4 both ran
* through at twice the CPU time, which ci's time bound does not allow. klu: the default sparse
* solver took three times as long per iteration on the sequencer at slow_cold
.option method=gear reltol=1e-3 klu

* power-down released at 100 ns, 100 ps edge
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* the run ends 0.5 us after ready rises, or 2.5 us after release without ready
.control
stop when v(ready) > 0.5
stop when time > 2.6u
tran 1n 3.7u 0 2n
let ready_now = v(ready)[length(time) - 1]
if ready_now > 0.5
  let t_end = time[length(time) - 1] + 0.55u
  delete all
  stop when time > $&t_end
  resume
end
let idd = -i(vdd)
let cmv = (v(ifp) + v(ifn)) / 2
let ready = v(ready)
let clamp = v(x1.clamp_en)
let fcm = v(x1.xcore.fcm)
let buf = v(x1.buf_en)
set wr_singlescale
set wr_vecnames
wrdata wake.dat idd cmv ready clamp fcm buf
echo "t_release_ns = 100" > wake.par
echo "t_clk_ns = 10" >> wake.par
let vsupply = mean(v(vdd))
echo "vdd = $&vsupply" >> wake.par
.endc
.end
