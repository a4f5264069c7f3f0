gosmix datasheet
================

gosmix downconverts a 28.5 GHz RF signal with a 28 GHz LO to a differential 500 MHz IF on IHP SG13G2. It is a hard macro with single-ended 50 Ohm RF and LO ports, a differential IF that each side AC-couples into 50 Ohm, a power-down pin and a READY flag. Every figure below is from a schematic simulation with the kit's devices, estimated wire loads and junction areas. No part of the macro is drawn yet, so no figure is from an extracted layout, and no figure is from the model, which is not built yet.

Operation
---------

The RF balun drives the quad's gates through the tap of its primary, which steps the voltage up about 10 dB and resonates with the pad and the gates near 28.5 GHz. The LO balun drives the drains through the full primary, and a shunt rppd across its secondary sets the LO port near 50 Ohm and the drain swing near 0.15 V a side. The quad's sources are the TIA's virtual ground at vcm, the LO centre tap. The bias distributor derives vcm from vg, the RF centre tap, through a replica of a quad device, so every quad device keeps about 0.25 V of overdrive at every corner.

The TIA outputs sit about 0.21 V above vcm. nMOS sinks, ratioed to the offset sink of the common-mode sense and held at the same drain voltage, take the feedback resistors' DC current, so the quad carries no DC current at rest. The IF amplifier's two degenerated pairs and the source followers take their currents from a constant-gm loop against rppd. The followers' common mode is servoed to vifcm through a 1/20 replica follower that stays biased while the pins are clamped.

Power-down and wake-up
----------------------

PD high resets the sequencer and forces bias_en low, clamp_en high and READY low. A power-on reset in the bias cell acts on the same gates while the supply ramps. In power-down a micro-power amplifier holds both IF pins at vifcm, the follower headers and sinks are off and the sinks are stacked with foot switches. On release a clock gate opens, a two-flop synchroniser takes the release and bias_en rises. After 15 cycles the sequencer waits for cm_ok, which is high while the common-mode clamp current is below 0.15 mA, then lowers clamp_en and raises READY 8 cycles later.

Characteristics
---------------

CHARACTERISTICS_TABLE

Plots
-----

.. image:: if_response.png

.. image:: wake.png

The plots are written by doc/plots.py from the run folders of the sign-off run named in their titles.
