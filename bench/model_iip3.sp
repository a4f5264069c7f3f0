gosmix model, iip3, two rf tones of -25 dbm at 28.5 and 28.6 ghz
.include bench/environment.spice
* the transistor decks' solver: at 28 ghz in 1 ps steps it moves the rf tank and so both gains
* by up to half a decibel, up or down with the tank's centre, so both are judged alike
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vpd pd 0 0
vready ready 0 {vdd}

vrf1 rf_mid 0 dc 0 sin(0 35.57m 28.5g)
vrf2 rf_src rf_mid dc 0 sin(0 35.57m 28.6g)
xrf rf_src rf port_50
vlo lo_src 0 dc 0 sin(0 0.6325 28g)
xlo lo_src lo port_50

n1 rf lo pd ready ifp ifn vdd 0 gosmix
xloadp ifp lp if_load
xloadn ifn ln if_load

.control
set num_threads=1
tran 0.5p 13n 0 0.5p
let outp = v(lp)
let outn = v(ln)
set wr_singlescale
set wr_vecnames
wrdata model_iip3.dat outp outn
echo "f1_hz = 500e6" > model_iip3.par
echo "f2_hz = 600e6" >> model_iip3.par
echo "im3_lo_hz = 400e6" >> model_iip3.par
echo "im3_hi_hz = 700e6" >> model_iip3.par
echo "prf_dbm = -25" >> model_iip3.par
echo "rload_ohm = 50" >> model_iip3.par
echo "t_start_ns = 3" >> model_iip3.par
echo "t_stop_ns = 13" >> model_iip3.par
.endc
.end
