* ideal window flags in the cmdet testbench format
* common mode 320: opens at -4.23 mV and closes at 5.61 mV rising, 0.3 mV lower falling
* common mode 450: -4.0 to 5.0 mV both ways
.param s=0.5m
vd d 0 0
bup320 up320 0 v = 1.2 * 0.25 * (1 + tanh((v(d) + 4.23m) / s)) * (1 + tanh((5.61m - v(d)) / s))
bdown320 down320 0 v = 1.2 * 0.25 * (1 + tanh((-v(d) + 4.53m) / s)) * (1 + tanh((5.31m + v(d)) / s))
bup450 up450 0 v = 1.2 * 0.25 * (1 + tanh((v(d) + 4.0m) / s)) * (1 + tanh((5.0m - v(d)) / s))
bdown450 down450 0 v = 1.2 * 0.25 * (1 + tanh((-v(d) + 4.0m) / s)) * (1 + tanh((5.0m + v(d)) / s))
bidd idd 0 v = 3.2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd -20m 20m 0.1m
let diff = v(d)
setscale diff
let ok_up_320 = v(up320)
let ok_down_320 = v(down320)
let ok_up_450 = v(up450)
let ok_down_450 = v(down450)
let idd = v(idd)
wrdata cmdet.dat ok_up_320 ok_down_320 ok_up_450 ok_down_450 idd
echo "vdd = 1.2" > cmdet.par
echo "off_idd_a = 12e-9" >> cmdet.par
quit
.endc
.end
