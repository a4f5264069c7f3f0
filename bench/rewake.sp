gosmix wake-up after a 300 ns power-down pulse that follows ready
.include spice/gosmix_core.spice
.include spice/gosmix.spice
.include bench/environment.spice
* reltol 1e-3 is enough for settling to 2% and 10 mV and halves the run time
.option method=gear reltol=1e-3

vdd vdd 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f

* clock and power-down from 50 ohm with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 1500n 0 1500.1n {vdd} 1800n {vdd} 1800.1n 0)
rpd pd_src pd 50

xrf 0 rf port_50
xlo 0 lo port_50
x1 rf lo iref clk pd ifp ifn ready vdd 0 gosmix
xloadp ifp lp if_load
xloadn ifn ln if_load

.save v(ifp) v(ifn) v(ready) v(vdd) i(vdd)

.control
tran 1n 5400n 0 2n
let idd = -i(vdd)
let cmv = (v(ifp) + v(ifn)) / 2
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata rewake.dat idd cmv ready
echo "t_release_ns = 1800" > rewake.par
echo "t_clk_ns = 10" >> rewake.par
let vsupply = mean(v(vdd))
echo "vdd = $&vsupply" >> rewake.par
.endc
.end
