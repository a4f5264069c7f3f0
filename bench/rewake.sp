gosmix wake-up after a 300 ns power-down pulse that follows ready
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

* first release at 100 ns, then a 300 ns pulse from 1000 ns
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 1000n 0 1000.1n {vdd} 1300n {vdd} 1300.1n 0)

* the run ends 0.5 us after ready rises again, or 2.5 us after the second release without it
.control
stop when time > 1.35u
tran 1n 4.7u 0 2n
delete all
stop when v(ready) > 0.5
stop when time > 3.9u
resume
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
wrdata rewake.dat idd cmv ready clamp fcm buf
echo "t_release_ns = 1300" > rewake.par
echo "t_clk_ns = 10" >> rewake.par
let vsupply = mean(v(vdd))
echo "vdd = $&vsupply" >> rewake.par
.endc
.end
