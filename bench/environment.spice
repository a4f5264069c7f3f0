* board and pad models shared by the benches

* if pin: pad capacitance, off-chip coupling capacitor and 50 ohm load
.subckt if_load pin load
cpad pin 0 150f
ccouple pin load 10n
rload load 0 50
.ends if_load

* 50 ohm port with its pad capacitance
.subckt port_50 src pin
rsource src pin 50
cpad pin 0 150f
.ends port_50
