# the delay cell orders the input gate's events, and the buffer removal in placement would take it out
set_dont_touch [get_nets awake_late]
