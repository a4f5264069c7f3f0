gosmix model, if flatness, rf tones at lo + 50 mhz to 2 ghz (sources set by the record)
.include bench/environment.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vpd pd 0 0
vready ready 0 {vdd}

xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50

n1 rf lo pd ready ifp ifn vdd 0 gosmix
xloadp ifp lp if_load
xloadn ifn ln if_load

.control
set num_threads=1
* 100 ns for the coupling networks to settle, then a whole period of the 50 mhz grid
tran 0.5p 120n 99n 0.5p
let outp = (v(lp) - v(ln)) / 2
let outn = -outp
set wr_singlescale
set wr_vecnames
wrdata model_flat.dat outp outn
echo "f_start_hz = 50e6" > model_flat.par
echo "f_step_hz = 50e6" >> model_flat.par
echo "f_count = 40" >> model_flat.par
echo "prf_dbm = -45" >> model_flat.par
echo "rload_ohm = 50" >> model_flat.par
echo "t_start_ns = 100" >> model_flat.par
echo "t_stop_ns = 120" >> model_flat.par
.endc
.end
