gosmix wake-up after a 300 ns power-down pulse that follows ready
.include spice/gosmix_quadtia.spice
.include spice/gosmix_core.spice
.include spice/gosmix.spice
.include bench/environment.spice
.include bench/wake_setup.spice
* reltol 1e-3 is enough for settling to 2% and 10 mV and halves the run time
.option method=gear reltol=1e-3

* first release at 100 ns, then a 300 ns pulse from 1500 ns
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 1500n 0 1500.1n {vdd} 1800n {vdd} 1800.1n 0)

.control
tran 1n 5400n 0 2n
let idd = -i(vdd)
let cmv = (v(ifp) + v(ifn)) / 2
let ready = v(ready)
let clamp = v(x1.clamp_en)
set wr_singlescale
set wr_vecnames
wrdata rewake.dat idd cmv ready clamp
echo "t_release_ns = 1800" > rewake.par
echo "t_clk_ns = 10" >> rewake.par
let vsupply = mean(v(vdd))
echo "vdd = $&vsupply" >> rewake.par
.endc
.end
