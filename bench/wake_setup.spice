* the macro from a steady supply, rf and lo quiescent, clock running; the deck adds pd

vdd vdd 0 {vdd}
iref 0 iref 50u
cpad_iref iref 0 150f

* clock and power-down from 50 ohm with 100 ps edges, each pin with its pad
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
cpad_clk clk 0 150f
rpd pd_src pd 50
cpad_pd pd 0 150f

xrf 0 rf port_50
xlo 0 lo port_50
x1 rf lo iref clk pd ifp ifn ready vdd 0 gosmix
xloadp ifp lp if_load
xloadn ifn ln if_load

.save v(ifp) v(ifn) v(ready) v(vdd) i(vdd) v(x1.clamp_en) v(x1.buf_en) v(x1.xcore.fcm)
