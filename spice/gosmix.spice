* gosmix: the macro, core and wake-up sequencer

.subckt gosmix rf lo iref clk pd ifp ifn ready vdd vss
xcore rf lo iref bias_en buf_en clamp_en cm_ok por ifp ifn vdd vss gosmix_core
xseq clk pd por cm_ok bias_en buf_en clamp_en ready vdd vss gosmix_seq

* control wiring between the sequencer and the core
xwire_bias bias_en vss cparasitic c=20f
xwire_buf buf_en vss cparasitic c=20f
xwire_clamp clamp_en vss cparasitic c=20f
xwire_cmok cm_ok vss cparasitic c=20f
xwire_por por vss cparasitic c=20f
.ends gosmix
