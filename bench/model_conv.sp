gosmix model, conversion gain, rf -30 dbm at 28.5 ghz, lo 0 dbm at 28 ghz
.include bench/environment.spice
* the conversion bench's solver, step and window, so the tank's discretisation and the
* window are judged alike on both sides
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vpd pd 0 0
vready ready 0 {vdd}

vrf rf_src 0 dc 0 sin(0 20m 28.5g)
xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50

n1 rf lo pd ready ifp ifn vdd 0 gosmix
xloadp ifp lp if_load
xloadn ifn ln if_load

.control
set num_threads=1
tran 0.5p 12n 0 0.5p
let outp = v(lp)
let outn = v(ln)
set wr_singlescale
set wr_vecnames
wrdata model_conv.dat outp outn
echo "if_hz = 500e6" > model_conv.par
echo "prf_dbm = -30" >> model_conv.par
echo "rload_ohm = 50" >> model_conv.par
echo "t_start_ns = 8" >> model_conv.par
echo "t_stop_ns = 12" >> model_conv.par
.endc
.end
