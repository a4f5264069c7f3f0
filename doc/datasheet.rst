gosmix datasheet
================

gosmix downconverts a 28.5 GHz RF signal with a 28 GHz LO to a differential 500 MHz IF on IHP SG13G2. It is a hard macro with single-ended 50 Ohm RF and LO ports, a differential IF that each side AC-couples into 50 Ohm, a power-down pin and a READY flag. Every figure below is from a schematic simulation with the kit's devices, estimated wire loads and junction areas. No part of the macro is drawn yet, so no figure is from an extracted layout, and no figure is from the model, which is not built yet.

Operation
---------

The RF balun drives the quad's gates through the tap of its primary, which steps the voltage up about 10 dB and resonates with the pad and the gates near 28.5 GHz. The LO balun drives the drains through the full primary, and a shunt rppd across its secondary sets the LO port near 50 Ohm and the drain swing near 0.15 V a side. The quad's sources are the TIA's virtual ground at vcm, the LO centre tap. The bias distributor derives vcm from vg, the RF centre tap, through a replica of a quad device, so every quad device keeps about 0.25 V of overdrive at every corner.

The TIA outputs sit about 0.21 V above vcm. nMOS sinks, ratioed to the offset sink of the common-mode sense and held at the same drain voltage, take the feedback resistors' DC current, so the quad carries no DC current at rest. The IF amplifier's two degenerated pairs and the source followers take their currents from a constant-gm loop against rppd. The followers' common mode is servoed to vifcm through a 1/20 replica follower that stays biased while the pins are clamped.

Power-down and wake-up
----------------------

PD high resets the sequencer and forces bias_en low, clamp_en high and READY low. A power-on reset in the bias cell acts on the same gates while the supply ramps. In power-down a micro-power amplifier holds both IF pins at vifcm, the follower headers and sinks are off and the sinks are stacked with foot switches. On release a clock gate opens, a two-flop synchroniser takes the release and bias_en rises. After 15 cycles the sequencer waits for cm_ok, which is high while the common-mode clamp current is below 0.15 mA, then lowers clamp_en and raises READY 8 cycles later. At typical the pins show a common-mode spike of about 80 mV when the bias turns on and about 170 mV for a few ns at clamp release (see the wake plot). The wake figures average over one clock period and do not count such spikes.

Characteristics
---------------

The figures are from the schematic, made by the sign-off run of commit 01cd82c (see the README).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - Conversion gain (dB)
     - at least 3 (6 at typ, stretch)
     - 7.57
     - 6.49
     - 8.76
     - 4.12
     - 3.47
   * - Active power, LO drive excluded (mW)
     - at most 30 at typ
     - 17.5
     - 10.2
     - 15.3
     - 30.9
     - 20.7
   * - IF bandwidth (GHz)
     - at least 1
     - 2.16
     - 1.55
     - 1.08
     - 2.17
     - 3
   * - IIP3 (dBm)
     - at least -10
     - -6.03
     - -8.1
     - -6.51
     - -5.09
     - -2.54
   * - Wake-up, PD release to READY (ns)
     - at most 300
     - 256
     - 256
     - 406
     - 3025
     - 275
   * - READY less settle time (ns)
     - at least 0
     - 33.7
     - -505
     - -217
     - 68.6
     - -278
   * - Power-down current (uA)
     - at most 10
     - 6.05
     - 4.8
     - 6.18
     - 17.9
     - 6.99
   * - IF common mode in power-down against active (mV)
     - at most 50
     - 4.5
     - 14
     - 11.2
     - 195
     - 23
   * - READY less settle time after a supply ramp (ns)
     - at least 0
     - 62.3
     -  
     - -151
     - -451
     - -514
   * - Settled current against an active core (%)
     - at most 2
     - 0.0868
     -  
     - 0.0711
     - 0.0713
     - 0.0885
   * - TIA differential phase margin (deg)
     - at least 45
     - 58.7
     - 53.9
     - 69
     - 88.5
     - 50.6
   * - TIA CMFB phase margin (deg)
     - at least 45
     - 64.1
     - 82.9
     - 85.1
     - 67.8
     - 65.7
   * - IF servo phase margin (deg)
     - at least 45
     - 74.1
     - 83.8
     - 100
     - 85.3
     - 70.2
   * - SSB noise figure, estimate from .noise (dB)
     - at most 25 (stretch)
     - 22.8
     - 20
     - 23.5
     - 27.7
     - 24.3
   * - TIA loop gain at 500 MHz (own row) (dB)
     - at least 20
     - 11.1
     - 12
     - 7.9
     - 5.27
     - 13.4
   * - Quad idle current (own row) (uA)
     - at most 20
     - 5.3
     - 5.06
     - 6.1
     - 6.11
     - 5.1
   * - Quad linear-region margin, conversion (own row) (mV)
     - at least 0
     - 45.7
     - 4.31
     - 51.4
     - 100
     - 57.7
   * - Quad linear-region margin, two tones (own row) (mV)
     - at least 0
     - 16.9
     - -28.9
     - 22
     - 82
     - 38
   * - Wake-up after a 300 ns PD pulse (own row) (ns)
     - at most 300
     - 255
     -  
     -  
     -  
     -  
   * - READY less settle time after a 300 ns PD pulse (own row) (ns)
     - at least 0
     - 52.3
     -  
     -  
     -  
     -  
   * - READY less settle time, PD low through the ramp (own row) (ns)
     - at least 0
     - 62.3
     -  
     -  
     -  
     -  
   * - Settled current, PD low through the ramp (own row) (%)
     - at most 2
     - 0.0868
     -  
     -  
     -  
     -  

IF offset, 100 samples (mV): 7.17 at -40 C, 5.47 at 125 C, worst sample (limit at most 80).

TIA transimpedance against nominal, 100 samples (dB): 0.169 at -40 C, 0.259 at 125 C, worst sample (limit at most 1.5).


Plots
-----

.. image:: if_response.png

.. image:: wake.png

The plots are written by doc/plots.py from the run folders of the sign-off run named in their titles.
