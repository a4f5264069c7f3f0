Design failures
===============

Each entry is a failure met in simulation while the first circuit was built, with its cause and the fix that went into the cells.

RF balun tap shorted
   The first RF balun test grounded the unused top of the primary. The two primary segments then formed a shorted loop and the tap port read 0.5 Ohm. The top of the primary is left open in the RF input (net rf_nc), so only the tap segment is driven.

IIP3 of -9.2 dBm at typical
   With 13 dB of conversion gain, the second IF pair saw 0.26 V peak of differential input from two -25 dBm tones and made most of the third-order product. Both IF pairs now have split tails with rppd degeneration, and IIP3 rose to about -6 dBm at the same gain.

TIA loop gain of 3.4 at DC
   The feedback factor is set by Ron/2 against Rf, so the loop gain is near gm2 (Ron/2 || Rf) times the first-stage gain, and the first-stage pole at 300 MHz sits under the second stage's gate capacitance. Miller capacitors across stage 2 made it worse (4 dB at 500 MHz) and were removed. A narrower quad (4 um) raised Ron/2 || Rf. The loop gain at 500 MHz is still 8 to 14 dB against the 20 dB aimed at, and this stays open.

TIA CMFB phase margin of 25 to 41 degrees
   The CMFB amplifier's output pole was not dominant enough once the feedback resistors grew to 714 Ohm. Its tail was cut to 25 uA and its output capacitor raised to 2.4 pF.

TIA output stage in the linear region at fast and hot
   At ff, 1.32 V, 125 C vcm rose to 0.57 V and the TIA outputs to 0.99 V, while the stage-1 outputs stayed near 0.25 V on their resistor loads. Stage 2 then had 70 mV across its pMOS and the loop gain never reached 1 (conversion gain -5 dB). The stage-1 loads now return to vcm with nMOS bleeders taking most of the current, so the stage-1 output follows vcm, and the output offset was cut from 0.3 to 0.21 V.

TIA differential phase margin of 38 to 41 degrees
   At slow_cold and fast_cold the crossover moved to 1.6 to 2.1 GHz where the input capacitance pole bites. The feedback capacitors went from 54 to 150 fF, which puts the phase lead near 1.5 GHz. Every corner is now above 50 degrees.

IF servo stuck at slow and hot
   At ss, 1.08 V, 125 C the follower gate needs 1.01 V, and the servo's second-stage pMOS could not source its 120 uA load with less than 125 mV across it. The loop gain never reached 1 and the pins sat 60 mV low. That pMOS is now four times wider.

IF bandwidth of 0.54 GHz at slow and hot
   The RF tuning capacitor was set for best gain at 28.5 GHz, and the wcs capacitance corner moved the tank below the band of RF tones (28.1 to 31 GHz) that the bandwidth bench uses. The tuning capacitor was reduced from 8.2 to 7.6 um square, and the second IF pair got a MIM capacitor across its degeneration that lifts the band edge. The bandwidth bench now reads the differential output, because the tones' second-order beats land on the 100 MHz grid as common mode.
