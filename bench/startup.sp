gosmix start-up after a 1 us supply ramp with power-down held
.include spice/gosmix_quadtia.spice
.include spice/gosmix_core.spice
.include spice/gosmix.spice
.include bench/environment.spice
.include bench/startup_setup.spice
* trapezoidal runs stopped at clock edges with 'timestep too small' at nodes pd and iref, with an
* ideal stand-in for the detector; reltol 1e-4 doubles the CPU time, which ci's time bound does not
* allow. klu: the default sparse solver took three times as long per iteration on the sequencer at
* slow_cold
.option method=gear reltol=1e-3 klu

* power-down held through the ramp, released at its end
vpd pd_src 0 pwl(0 0 1u {vdd} 1000.1n 0)

* the run ends 0.5 us after ready rises, or 6.5 us after the ramp without ready; the
* sequencer's cold wait of 250 cycles lets the followers charge the empty loads first
.control
stop when v(ready) > 0.5
stop when time > 7.5u
tran 1n 8.1u 0 2n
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
set wr_singlescale
set wr_vecnames
wrdata startup.dat idd cmv ready
echo "t_release_ns = 1000" > startup.par
echo "t_clk_ns = 10" >> startup.par
let vsupply = vecmax(v(vdd))
echo "vdd = $&vsupply" >> startup.par
.endc
.end
