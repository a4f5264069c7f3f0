* ideal supplies and resets in the por testbench format, rising threshold 0.9 v, falling 0.85 v
vfast fast_vdd 0 pwl(0 0 1u 1.2)
vmid mid_vdd 0 pwl(0 0 100u 1.2 200u 1.2 300u 0.4 350u 0.4 450u 1.2)
vslow slow_vdd 0 pwl(0 0 10m 1.2 10.5m 1.2 11.5m 0.4)
vdip dip_vdd 0 pwl(0 0 1u 1.2 20u 1.2 21u 0.5 31u 0.5 32u 1.2)

* fast ramp, released 0.755 us after the supply passes 0.9 v
vpfast fast_por 0 pwl(0 0 1u 1.2 1.5u 1.2 1.51u 0)
* 100 us ramp, released at 0.9 v, asserted at 0.85 v and released again at 0.92 v
vpmid mid_por 0 pwl(0 0 75u 0.9 75.001u 0 243.75u 0 243.751u 0.85 300u 0.4 350u 0.4 415u 0.92 415.001u 0)
* 10 ms ramp, held at 0.95 of the supply, released at 0.9 v and asserted at 0.85 v
vpslow slow_por 0 pwl(0 0 7.5m 0.855 7.500001m 0 10.9375m 0 10.937501m 0.85 11.5m 0.4)
* dip, asserted 0.705 us after the supply falls through 0.85 v and released 1 us after the dip
vpdip dip_por 0 pwl(0 0 1u 1.2 2u 1.2 2.01u 0 21.2u 0 21.21u 0.5 31u 0.5 32u 1.2 33u 1.2 33.01u 0)

vfi fast_i 0 0.5
vdi dip_i 0 0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 11.6m 0 100u
let fast_idd = v(fast_i) * 1e-6
let dip_idd = v(dip_i) * 1e-6
let fast_por = v(fast_por)
let mid_por = v(mid_por)
let slow_por = v(slow_por)
let dip_por = v(dip_por)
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
quit
.endc
.end
