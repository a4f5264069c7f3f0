gosmix power-on reset on supply ramps of 1 us, 100 us and 10 ms, slow falls and a dip to 0.5 v
.option method=gear reltol=1e-4

* one cell on each supply
* 1 us ramp
vfast fast_vdd 0 pwl(0 0 1u {vdd})
* 100 us ramp, fall to 0.4 v and back
vmid mid_vdd 0 pwl(0 0 100u {vdd} 200u {vdd} 300u 0.4 350u 0.4 450u {vdd})
* 10 ms ramp and 1 ms fall
vslow slow_vdd 0 pwl(0 0 10m {vdd} 10.5m {vdd} 11.5m 0.4)
* 10 us at 0.5 v behind 1 us edges
vdip dip_vdd 0 pwl(0 0 1u {vdd} 20u {vdd} 21u 0.5 31u 0.5 32u {vdd})

xfast fast_por fast_vdd 0 gosmix_por
xmid mid_por mid_vdd 0 gosmix_por
xslow slow_por slow_vdd 0 gosmix_por
xdip dip_por dip_vdd 0 gosmix_por

* sequencer gate inputs
cfast fast_por 0 10f
cmid mid_por 0 10f
cslow slow_por 0 10f
cdip dip_por 0 10f

.save v(fast_vdd) v(fast_por) v(mid_vdd) v(mid_por) v(slow_vdd) v(slow_por) v(dip_vdd) v(dip_por)
+ i(vfast) i(vdip)

.control
set num_threads=1
tran 1n 11.6m 0 2u
let fast_idd = -i(vfast)
let dip_idd = -i(vdip)
set wr_singlescale
set wr_vecnames
wrdata por.dat fast_vdd fast_por mid_vdd mid_por slow_vdd slow_por dip_vdd dip_por fast_idd dip_idd
echo "held_from_v = 0.4" > por.par
echo "held_to_v = 0.8" >> por.par
echo "fast_ramp_us = 1" >> por.par
echo "mid_fall_us = 200" >> por.par
echo "mid_rise_us = 350" >> por.par
echo "slow_fall_us = 10500" >> por.par
echo "slow_low_us = 11500" >> por.par
echo "dip_fall_us = 20" >> por.par
echo "dip_hold_from_us = 26" >> por.par
echo "dip_rise_us = 31" >> por.par
echo "dip_high_us = 32" >> por.par
echo "idd_span_us = 100" >> por.par
.endc
.end
