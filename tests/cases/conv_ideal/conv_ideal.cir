* ideal sources in the conv testbench format
vp p 0 sin(0.6 20m 500meg)
vn n 0 sin(0.6 -10m 500meg)
vdd supply 0 1.2
iload supply 0 sin(20m 5m 500meg)
vcm cm 0 0.3
va a 0 sin(0.1 50m 500meg 0 0 90)
vb b 0 0.08

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 6n 0 40p
let outp = v(p)
let outn = v(n)
let idd = -i(vdd)
let vcm = v(cm)
let margin_a = v(a)
let margin_b = v(b)
wrdata conv.dat outp outn idd vcm margin_a margin_b
echo "if_hz = 500e6" > conv.par
echo "prf_dbm = -30" >> conv.par
echo "rload_ohm = 50" >> conv.par
echo "t_start_ns = 2" >> conv.par
echo "t_stop_ns = 6" >> conv.par
echo "vdd = 1.2" >> conv.par
quit
.endc
.end
