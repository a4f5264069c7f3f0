Design failures
===============

Each entry is a failure met in simulation while the first circuit was built, with its cause and the fix that went into the cells.

RF balun tap shorted
   The first RF balun test grounded the unused top of the primary. The two primary segments then formed a shorted loop and the tap port read 0.5 Ohm. The top of the primary is left open in the RF input (net rf_nc), so only the tap segment is driven.

IIP3 of -9.2 dBm at typical
   With 13 dB of conversion gain, the second IF pair saw 0.26 V peak of differential input from two -25 dBm tones and made most of the third-order product. Both IF pairs now have split tails with rppd degeneration, and IIP3 rose to about -6 dBm at the same gain.

TIA loop gain of 3.4 at DC
   The feedback factor is set by Ron/2 against Rf, so the loop gain is near gm2 (Ron/2 || Rf) times the first-stage gain, and the first-stage pole at 300 MHz sits under the second stage's gate capacitance. Miller capacitors across stage 2 made it worse (4 dB at 500 MHz) and were removed. A narrower quad (4 um) raised Ron/2 || Rf. The loop gain at 500 MHz is still 8 to 14 dB against the 20 dB aimed at, and this stays open. A third attempt raised the TIA bias by half (the bias cell's TIA mirror from 20 to 30 um) on the extracted core: at fast_hot the differential loop gain then never reached 1, because the stage-2 outputs lost their headroom. Closing the 17 dB left at fast_hot needs another TIA topology, with a third gain stage or a cascoded first stage, and a new layout.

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

Power-down current of 52 to 61 uA at typical
   Pulling the servo's internal nodes in power-down opened a path from vdd through a reverse-biased input device into the mirror. The servo's second stage now has its own pMOS switch in its source, and only its output is pulled low.

IF pins 25 mV low in power-down
   The micro-power hold amplifier could not supply the follower sinks' leakage. The follower gates are now pulled low in power-down, which blocks the header's leakage path, the sinks stand on foot switches, the bias outputs are stacked off, and the hold amplifier's tail went from about 0.1 to 2.5 uA. This holds at typical (4.5 mV). At fast_hot the sinks still leak 1 uA each and the pins sag to 0.23 V, which stays open.

Handover dip of 22 mV at clamp release
   The followers' channel charge pulled their AC-coupled gates down at turn-on, and the sinks switched on before the header. The gate bias resistors went from 50 to 4.4 kOhm (with the second IF load raised to keep the gain), the header now has its own two-stage driver, and the foot switches ramp the sinks in through a weak inverter. The READY margin at typical went from -187 to +34 ns.

Transient stops at the cm_ok edge
   Wake and start-up runs stopped with 'timestep too small' at the cm_ok transition, at typical in one run and at slow_cold in another. The control nets between the sequencer and the core got their estimated wire loads (20 fF), and the reference pin its 150 fF pad capacitance in the benches.

Start-up run stopped at the PD pin
   With the reference core moved into its own run, the start-up run at typical stopped at 6.6 us with 'timestep too small' at node pd. The PD and clock pins were driven from 50 Ohm with nothing on them but gate capacitance. Every bench now puts 150 fF of pad capacitance on both pins, as it does on the other pins.

Quad probes lost on the extracted core
   The layout draws each quad device as two single-finger units and extraction numbers them, so the benches' probes by device name found nothing. The decks now name the quad by template lines, and the benches find the four devices by their gate and terminal nets in the netlist, summing the units of each with the sign of their drain.

IF bandwidth at slow and hot set by the TIA, not the RF tank
   With a differential current into sp and sn, the IF path alone fell 3 dB at 1.0 GHz at slow_hot. The feedback rsil reaches about 1.06 kOhm there (its corner and 3100 ppm/K), which puts the TIA's Rf Cf pole near 0.9 GHz. The tank had been lifting that band edge by about 1.2 dB. Capacitors across the degeneration of both IF pairs (zeros near 0.35 and 0.55 GHz) hold the band edge at 1.28 GHz on the schematic.

RF tank tuned 1.5 GHz high
   An AC run of the RF input alone put the tank's peak at 30.0 GHz at typical and 31.1 GHz at the fast capacitor corner, 4.8 dB down at 28.5 GHz, which left fast_cold at 3.47 dB. Swapping one library at a time at fast_cold showed the MIM corner worth 2.4 dB and rsil 1.2 dB. The tuning MIM went from 7.6 to 8.0 um, so both capacitor corners lose about the same, and fast_cold rose to 5.67 dB on the schematic.

MOS capacitors and rsil degeneration rejected for the gain spread
   A MOS tuning capacitor cost 1.5 dB of peak gain and moved the peak 1.26 GHz between the ff and ss gate corners, no better than the MIM. rsil degeneration in the first IF pair tracked the TIA pole but changed nothing at 500 MHz and above.

RF tank detuned by the drawn core
   The extraction puts 15 to 16 fF on each gate net against the 5 fF that the quad's schematic estimated, which lowers the tank. On the extracted core with the 8.0 um MIM, slow_cold fell to 5.24 dB and the bandwidth at slow_hot to 1.17 GHz. A 7.8 um MIM recentres the tank for the extraction: 6.03 to 9.77 dB over the five corners and 1.24 GHz at slow_hot.

IF common-mode loop too slow to set the follower bias at bias-on
   With the pins held by 10 nF, the loop's error at bias-on was too small to bring the follower bias net up in time. A precharge window of about 70 ns after bias_en sets the net from a replica diode, and the loop takes over from there.

Precharge net dragged down at the end of the window
   The precharge source and the replica diode turned off at different thresholds and dumped charge into the net (-110 mV). Both are now pMOS twins switched on one edge.

Precharge window ended inside the IF amplifier's start-up
   The IF amplifier's turn-on couples into the follower gates, and a window that closed too early left that step on the pins. The window is timed from a bias-derived current and lasts about 70 ns.

Balance error from a triode load in the loop amplifier
   The second stage's pMOS load sat in the linear region near vdd. It is now wide and in weak inversion.

Clamped loop ten times slower behind a long nMOS
   A long second-stage nMOS loaded the first-stage output. It went back to 16 um by 0.5 um.

Clamp current sense shifted the replica
   A diode in the replica's drain, used to sense the clamp current, moved the replica by 90 mV. The current is now sensed as the drop across the header replica into common-gate comparators (an earlier nMOS-pair comparator had its pair in the linear region).

Comparators drew 150 uA in power-down
   Comparator loads with floating gates conducted in power-down. Their flags are now defined while off.

Replica clamp under-biased by 13 mV
   The clamp sink's foot switch was half its scaled width. It is now one sixth of an IF sink foot, as the replica is one sixth of a follower.

Power-down current of 17.9 uA at fast_hot
   The TIA and IF amplifier tails, the follower sinks and the bias branches leaked through switches that were narrower than needed or missing. Long pMOS supply headers now feed the TIA and the IF amplifier, the sink feet are as wide as the sinks, the hold source is 1.5 uA and the precharge mirror has a foot. Long-channel nMOS feet leaked more than minimum-length ones and were not used. The total is 9.64 uA at fast_hot (see the datasheet's table by block).

Precharge starved at slow_cold
   A foot of the precharge mirror sized for leakage alone starved the precharge at slow_cold and stretched the window to 190 ns. The foot is now 8 um.

Magic's generators misplaced repeated units
   magic::gencell names an instance only when it creates a new cell, so units with repeated parameters landed on top of each other. The layout script now makes each cell with gencell_makecell and places it with getcell at distinct staging spots before moving it.

Devices drawn nf times too wide
   Magic's MOS generator takes the finger width as w, so the first layout was nf times too wide and its tall devices broke LU.a. The script divides by the finger count.

DRC faults of the first layout
   At l of 0.42 um and more the generator put gate Metal2 pads 0.105 um from the source and drain vias (M2.b), which viasrc and viadrn of 90 cure. Single-finger gate pads and 0.3 um Metal3 landings were under minimum area (M2.d, M3.d) and got longer. Vias at riser ends and a via3 with no Metal3 failed V2.c1 and V3.c1. The first upper trunk sat 0.15 um from the ring landings (M3.b) and moved 0.5 um.

rppd without EXTBlock
   Magic writes rppd without EXTBlock, so LVS saw no resistor. layout/extblock.py adds the layer to the built GDS.

MIM capacitor clipped at 30 um
   The kit's cap_cmim generator silently clips a 40 um plate to 30 um. The TIA's CMFB capacitor is two 28.27 um plates (m = 2), within 0.01% of its value, in the schematic and the layout.

Sign-off run over the CI time bound
   CI took 54 minutes, 437 CPU-minutes in all. A whole-macro transient costs 0.2 to 0.27 CPU-seconds per simulated nanosecond, nine tenths of it in the sequencer's 556 devices under the 100 MHz clock, and each wake-up run lasted 3.7 us on the extracted core (16 to 30 CPU-minutes). The macro benches now take their settled levels from a 400 ns run of the core alone and end 0.5 us after READY, they run the core's schematic, and the noise bench runs its gain and noise decks apart instead of one deck holding both cores. A wake-up run at typical fell from 15.8 to 4.5 CPU-minutes with the same figures.
   The clean-clone CI run of commit 9eacf46 took 46 minutes, over the 45-minute bound. Its start-up runs, which now charge the loads from 0.3 to 0.75 us after the ramp instead of waiting out a 2 us power-on delay, cost about 14 CPU-minutes each and were scheduled last, so the cold start with PD low ended the run alone. The start-up and cold-start runs now stop 1.5 us after release instead of 2.3 us, which takes about 4 CPU-minutes from each.
   The clean-clone CI run of commit 150f41c, with those shorter start-up runs, the model bench, the sequencer's two benches, three more planted faults and the signal benches at a 0.5 ps step, took 29 minutes (1757 s) with an empty HOME: 19 minutes for the rows and 10 for the planted faults. The run of commit 1df80e8, which adds the quad block's operating-point option and the documents, took 28 minutes 41 seconds (1721 s).

Quad out of the linear region under two tones at slow_cold
   At the peaks of two -25 dBm tones the gate swing lowers vdss below the LO swing at the drains, and the least margin is -27 mV at slow_cold (iip3.lin_margin_mv, extracted core). The overdrive is set by the replica of a quad device in the bias cell. Three widths of that replica were run at slow_cold with the extracted core, against the idle current of mismatch sample 63 at -40 C, the worst of the 200 samples (1.0 um from the sign-off run of fdad256, the others from runs of commit cd0d05e with the width changed):

   .. list-table::
      :header-rows: 1

      * - Replica width (um)
        - Linear margin, two tones (mV)
        - Quad idle current, sample 63 (uA)
      * - 1.0 (kept)
        - -27.0
        - 17.9
      * - 0.8
        - -3.0
        - 19.6
      * - 0.7
        - +11.3
        - 20.6

   A lower Ron takes a larger share of the residual DC current that the TIA's sinks leave, so the two rows of the design (margin at least 0, idle current at most 20 uA) cannot both hold with this TIA. With the 0.7 um replica the conversion gain rose to 6.0 dB at fast_cold, the IF bandwidth fell to 1.12 GHz at slow_hot and IIP3 stayed at -7.9 dBm at slow_cold. Because the conversion gain follows the LO swing, a swing small enough to restore the margin (about 0.12 V a side) would cost about 2 dB of it. The replica stays at 1.0 um and the row stays open.

Follower bias near the supply at slow and hot
   At ss, 1.08 V, 125 C the 120 um followers needed 0.99 V on their gates, which starved the loop's second-stage load and the precharge source. The clamped loop lost gain, the precharge stopped 60 to 70 mV short, and the wake-up took 606 ns. The followers are now 180 um and the clamp follower 30 um (still a sixth), and the wake-up takes 266 to 276 ns at the slow corners. The IF bandwidth at slow_hot fell by about 80 MHz.

Balance replica off by 1.7 times
   The second-stage balance replica's diode sits at 0.3 V while the stage it copies sits near 0.9 V, so in weak inversion the stage drew 1.7 to 1.9 times its load and the follower bias net fell 30 mV at the end of the window. The replica's load is now 18 um instead of 32 um.

Precharge switches opened out of order
   The replica diode's switch opened before the precharge source's and put +50 mV on the follower bias net at fast_cold while the balance switch was still closed. Both precharge switches now open two gates after the balance switch.

Power-down hold low at fast and hot
   The IF sinks' leakage took about 1 uA of the 1.9 uA hold current at fast_hot, so the loop's first stage sat 80 mV below its clamped level and the held pin level 2.8 mV low, which delayed cm_ok. The hold sink is now 3/4 um instead of 4/4 um. A pull-down of the buffer bias in power-down was tried and removed, because at slow_cold it let the hold loop's operating point land with the pins near 0 V.

Supply current unsettled at READY at the slow corners
   The precharge window runs 48 ns at fast_hot and 135 ns at slow_cold, and the replica diode that precharges the follower bias net sits at a lower drain voltage than the clamp follower. The clamp current at the end of the window therefore spreads from -0.11 to +0.14 mA over the corners, and at release the followers take six times the error. At slow_hot that is a 13 mV dip in common mode and 0.67 mA of supply current, recovered in about 130 ns, while READY comes 80 ns after release. Three recorded runs of the wake bench as it stood at commit d649ef7 give ready_after_settle at slow_hot and slow_cold: the circuit before this work (+2.2 ns, with READY at 606 ns, and -36.9 ns), the new followers and replicas with a bias pull-down in power-down (-44.9 and -24.7 ns, and a 415 ns wake-up at fast_hot), and the committed set (-44.2 and -32.6 ns). About fifteen scratch variants of the replica, the hold sink, the followers, the Miller capacitor and the window timing moved the error from one corner to another. A servo of the follower bias net during the window against a replica of the clamp's header drop, with a window timed from iref, is the next remedy. This stays open.

IF common-mode loop phase margin of 43.5 degrees at slow_cold
   The 180 um followers put more gate capacitance on the loop's output node, and the active loop's phase margin fell from 47.3 to 43.5 degrees at slow_cold (clean-clone CI run of 318a73a). The Miller capacitor went from 16 to 17 um, which gives 46.3 degrees. Larger ones (18 and 20 um gave 49 and 53 degrees) slowed the clamped loop, so cm_ok came later: 17 um already puts the wake-up at fast_hot at 305 ns, three clock cycles late, and an 18 um run at slow_cold also stopped with 'timestep too small' at node pd.

Precharge trim against the clamp header drop
   The servo named above was built as a trim loop that drives the clamp current to zero during and after the precharge window, and eleven variants of it were run as whole-macro wake runs at slow_hot, fast_hot and slow_cold on the circuits of commit d1a53e6 (some cut short at 0.2 to 0.36 us). None was kept. The runs showed three things. The followers' error at release is about five times the clamp current at release at every corner, so zero clamp current at release is the right aim. cm_ok's window is not centred on zero clamp current: at slow_hot it was high at -180 uA and low at +15 uA, because of the comparators' loading and offsets. After the window cmo drifts up 25 to 30 mV at the slow corners, and once the window is over only the second stage's 32 uA load can raise cmo (about 2.5 mV/ns), so a trim acting through o1 raises cmo slowly and then overshoots. The trim itself met four circuit faults: an nMOS pair sensing a header drop within 0.1 V of vdd sat in the linear region, a sink at o1 (0.21 V at fast_hot) was in the linear region, sinks of 0.5 um length at drains of 0.84 V and 0.22 V differed by 1.7 times (21 mV offset, cured at 2 um), and a trim sink switched on before its bias settled pulled cmo down 50 to 90 mV. Wake figures (ready_ns / ready_margin_ns) of the recorded variants:

   .. list-table::
      :header-rows: 1

      * - Variant
        - fast_hot
        - slow_hot
        - slow_cold
      * - Window from iref, nMOS-pair trim into o1
        - 385.5 / +71.1
        - 526.0 / +3.8
        - 396.0 / -11.9
      * - Common-gate trim on a header-finger replica
        - 355.5 / +49.9 (handover 5.3 mV)
        -
        -
      * - Trim input on while clamped, output steered aside after the trim
        -
        - 876.0 / +68.6
        -
      * - Trim ending 95 to 135 ns after bias_en
        - 865.5 / +73.0
        - 1066.0 / +69.5
        - 656.0 / +69.5
      * - Trim currents of 4.5 and 13.5 uA
        - 605.5 / +72.7
        - 686.0 / +71.1
        - 586.0 / +70.8

   From the third variant of the table on, READY came after the settle point at every corner run, but 300 to 760 ns late, because after the trim the clamp current drifted outside cm_ok's window for several hundred nanoseconds. A trim that runs until clamp release, takes its zero and the cm_ok thresholds from one reference and has its own pull-up on cmo is the next step. It also needs a guard for the start-up, where a trim holding zero clamp current would raise cm_ok with empty loads.

Start-up held by a 2 us power-on delay
   The power-on reset's 1 MOhm and 2 pF held the sequencer 1.9 us after the 1 us supply ramp at typical and more than 3 us at slow_cold, so most of a start-up run passed before the release. The resistor is now 0.3 MOhm. The reset then ends 0.27 us after the ramp at typical, at the end of the ramp at fast_hot and 0.75 us after it at slow_cold (scratch start-up runs of commit d1a53e6 with the change).

Empty loads charged through a saturated clamp header
   After a supply ramp the clamp charged the two empty loads at about 1.45 mA a pin, because its 16.5 um header saturates near 3 mA and pulled the follower's drain down to 0.2 to 0.35 V. Three boosts were run in scratch start-up runs:

   .. list-table::
      :header-rows: 1

      * - Boost
        - Result
      * - nMOS from vdd to the header drain, gate on while clamped
        - the drain stops a threshold below vdd, 1.4 mA a pin at typ
      * - pMOS from vdd to the clamp output, gate on the header drain, behind a pMOS enable
        - READY 3.26 us after release at typ (start-up bench run with a 5 us stop: ready_margin_ns +61.0, idd_dev_pct 0.11); at slow_cold the follower runs out of headroom near its level at 1.08 V, the header drop and the boost collapse, and READY had not risen 4 us after release
      * - pMOS driven from the loop's first stage through two gates
        - the pins reached their level 0.5 us after release at typ, but cm_ok senses only the clamp follower's current, so cm_ok rose while the boost still carried milliamperes, and the pins overshot by 27 mV

   A bound holds whatever the boost. Even with the pins held at their level from release, the 50 Ohm loads charge the 10 nF capacitors with a 0.5 us time constant, and the charge current falls below cm_ok's 80 uA only about 2.6 us later. With the 1 us ramp and 0.5 us after READY a start-up run then lasts at least 4.5 us. The start-up bench at slow_cold with a 5 us stop took 25.4 CPU-minutes, and a 4.6 us scratch start-up run at typ took 17.3. A full-width enable of the second boost raised the power-down current at fast_hot from 9.58 to 10.45 uA, and a quarter-width one gave 9.82 uA. That boost was then removed again, because in the clean-clone CI run of commit 9696fe5 its stack took the power-down hold loop's gain below 1 at slow_cold (the stabcm bench found no crossover), and the run took 45.6 minutes, most of the rise in start-up runs that now charge the loads for longer. The start-up bench stopped 2.3 us after release in the clean-clone CI run of commit 9eacf46, which took 46 minutes, and it now stops 1.5 us after release to hold CI's time, so the start-up rows have no figure in CI.

Start-up runs stopped at node pd
   With gear integration two fast_hot start-up runs stopped at clock edges (1.165 and 1.875 us) with 'timestep too small' at node pd, and the start-up decks went to trapezoidal integration, with which typ, fast_hot and slow_cold ran through in scratch runs. In the clean-clone CI run of commit 9eacf46 the run at slow_hot still stopped at 1.41 us at node pd, and the fourth handover sample at slow_hot stopped at 233 ns at node iref. The node that causes it is not found yet.

Wake-up at fast_hot and the boost's leakage
   While the boost was in place the wake-up at fast_hot fell from 305.5 to 255.5 ns. Scratch wake runs with and without the boost's gate tied off show why: at fast_hot its pMOS carries about 15 uA in weak inversion while clamped (header drop near 0.12 V), which the header does not sense, so the clamp current that cm_ok sees enters the window three cycles earlier. At the slow and cold corners the boost carries no measurable current and the wake-up is unchanged. The effect was a shift of cm_ok's upper edge at fast_hot, not a designed one, and it went with the boost.

IF amplifier gain at ss devices, bcs passives and -40 C
   Probes in the conversion bench at the crossing ss, 1.08 V, -40 C with bcs passives (extracted core) put 1.5 dB of the 7.3 dB lost against typical in the RF tank and passives, 2.55 dB in the quad and TIA and 3 dB in the IF amplifier. The IF amplifier's tails sit in the linear region at every corner (VDS 0.12 V against a vdsat of 0.165 V there, 0.186 V against 0.206 V at typical) and give 73 to 83% of their mirrored current, and its constant-gm reference (an L of 1 um) does not track the 0.13 um pairs. At fast devices, slow passives and 125 C the TIA alone reaches 0.67 GHz. Six variants of the IF amplifier were run on a separate branch from commit d1a53e6. The best (tails at half the pair's density, stage B at 9 times ib into a 430 Ohm load, a wider equaliser) gave 4.34 dB at that crossing and 1.133 GHz at fast, 1.32 V, 125 C with wcs passives, but took IIP3 at slow_cold from -7.91 to -9.31 dBm, because stage B sets the IM3, raised the gain to 11.5 dB at typical, above the plan's window, and peaked the IF response 5 dB at 1 GHz against 100 MHz. It was not adopted, and both crossings stay open.

Conversion bench read the gain up to 0.5 dB off
   The model bench's first runs showed that the conversion bench's 1 ps largest step under gear moves the RF tank at 28.5 GHz, and with it the gain. At slow_hot the gain read 8.33 dB with a 1 ps step, 8.75 dB with 0.5 ps, 8.85 dB with 0.25 ps and 8.87 dB with 0.125 ps (signoff sim on the extracted core, commit eb121c5). Its 2 to 6 ns window also began while the TIA common mode still settled after the LO's start: on one 14 ns run at slow_cold with a 0.5 ps step, successive windows read 6.24 dB (2 to 6 ns), 6.59 dB (6 to 10 ns) and 6.62 dB (10 to 14 ns), and at fast_hot 5.84, 5.66 and 5.63 dB. The bench now steps at 0.5 ps at most and measures from 8 to 12 ns, which costs about three times its CPU time. The IIP3 and bandwidth benches moved the same way with their tones across the tank: with the 0.9 um replica below, IIP3 at slow_cold read -7.85 dBm with a 1 ps step and -8.30 dBm with 0.5 ps, and the bandwidth at slow_hot 1.07 and 1.10 GHz. Both now step at 0.5 ps at most. The model's conversion, IIP3 and bandwidth decks use the same steps and windows, so both sides of model.cg_err_db carry the same discretisation. The gain deck of the noise estimate keeps its 1 ps step and 2 to 6 ns window, so the noise figure, a stretch row, carries the old error.

Quad linear margin below zero at slow_cold once settled
   With the settled window the conversion bench's least linear margin at slow_cold read -0.05 mV (6 to 10 ns) to -0.49 mV (10 to 14 ns) with the 1.0 um quad replica, against +6.4 mV in the 2 to 6 ns window. The replica went to 0.9 um, between the widths recorded under "Quad out of the linear region under two tones at slow_cold". At slow_cold the margin is then +11.2 mV in the conversion bench and -18.3 mV under two tones with a 0.5 ps step (-27 mV with the 1.0 um replica and a 1 ps step), the gain 6.79 dB and IIP3 -8.30 dBm. Over the 100 mismatch samples at 1.08 V, -40 and 125 C the largest quad idle current rose to 18.5 uA (sample 87 at -40 C), against the design's 20 uA. The bandwidth at slow_hot fell from 1.08 to 1.07 GHz. These figures come from signoff sim runs on the extracted core with the new conversion bench.

Icarus Verilog 12 and the kit's cell models
   Debian's Icarus 12 (/usr/bin) leaves the delayed signals of the kit cells' timing checks undriven, so the clock gates passed no clock and the sequencer's testbench saw no edge. The bench needs Icarus 13 and refuses an older one. Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so the testbench tests for unknown outputs with a reduction XOR.

OpenVAF built for the host processor
   OpenVAF targets the host processor by default, which the project does not allow for its builds. The Makefile passes --target_cpu generic.

Model fit without an operating point on a mismatch sample
   The first gain-yield run on commit 150f41c stopped on sample 43 at -40 C: the quad block of the model fit found no operating point by Newton, gmin or source stepping, and ngspice fell back to a transient operating point, which the model bench refuses. signoff writes no values once a sample's run fails, so that run left no record. Skipping the direct Newton attempt (noopiter), as the mismatch bench does, let dynamic gmin stepping converge on that sample in a run of the deck alone, and the quad block's deck now does so. The yield run on commit ccdc2f8 then gave a value on all 200 samples, sample 43 at -40 C included (6.43 dB).

Level detector of the power-on reset too soft at fast and hot
   The first level detector drove a long nMOS from the divider tap against an rhigh load into an inverter. That nMOS runs near its zero-temperature-coefficient current density to hold the threshold over temperature, and there its current grows little above the threshold, while the load current grows with the supply. At fast_hot the detector output therefore fell only to 0.29 V at 1.32 V. The inverter then set the threshold (0.95, 1.04 and 1.15 V at fast_hot for three inverter sizes), and its nMOS leaked through the whole settled state. The divider tap now goes to a comparator against the gate voltage of a reference stack fed from rhigh. Once the tap passes the reference, the comparator's output sits at the supply, and no gate is left half on in the settled state. The reference was first simulated as one 1 by 70 um gate (0.07 V of threshold spread over the corners). Split into 10 um gates, the kit's longest, the spread rose to 0.12 V. The stack is now 1 by 30 um in three devices, the comparator's tail returns to the stack's first inner node, and the reference resistor was tuned, which brought the spread of the release level on the 10 ms ramp to 0.09 V (0.85 to 0.94 V).

Clamp hand-over of the second circuit against the two schemes of the plan
   Short wake runs of the core without the sequencer, with bias_en, the follower enable and the clamp driven from sources (bias_en at 25 ns), compared the orders on the second circuit's IF common-mode cells at slow_hot, slow_cold and fast_hot. The table gives the time after the start of the run at which the one-clock averages of supply current and IF common mode last leave 2% and 10 mV of the active reference.

   .. list-table::
      :header-rows: 1

      * - Order
        - slow_hot
        - slow_cold
        - fast_hot
      * - Followers on at the clamp release, 180 ns (the second circuit)
        - 319.5 ns
        - 297.6 ns
        - 188.9 ns
      * - Overlap: followers on at 80 ns beside the clamp, release at 170 ns
        - 239.6 ns
        - 232.5 ns
        - 173.3 ns
      * - Overlap: followers on at 105 ns, release at 205 ns
        - 268.6 ns
        - 238.6 ns
        - 208.3 ns
      * - Overlap: followers on at 60 ns, inside the IF amplifier's start
        - 513.9 ns
        - not settled in 600 ns
        - 153.9 ns
      * - No clamp: followers on and clamp released at bias-on, 25 ns
        - not settled in 600 ns (+0.49 mA)
        - not settled in 600 ns (+0.43 mA)
        - 168.3 ns (+0.12 mA at 600 ns)

   Without a clamp the IF amplifier's start (its outputs step from about 0.1 V in power-down to above 0.7 V) reaches the pins through the follower gates, and the loads recharge for microseconds. The overlap was built. A third order, which let the pins float on their loads after the precharge window while the loop servoed the clamp follower's own output, settled the follower bias net within 2 to 3 mV when left alone, but the servo overshot by 30 mV at slow_hot and took about 250 ns, and with the followers on at 165 ns it settled at 237, 419 and 228 ns.

Precharge of the follower bias net off by 40 to 70 mV at the slow corners
   With the followers on beside the clamp, the pins dip by about 30 mV at slow_hot when the followers come on, because the follower bias net then sits 55 to 70 mV under its active level. The precharge replica diode leaves the net about 40 mV low at slow_hot and 25 mV low at slow_cold by the end of its window, the output stage's takeover at the end of the window kicks it another 25 to 35 mV down, and the clamped loop, whose only error signal is the pins held by 10 nF, recovers it over some hundred nanoseconds. The active loop then removes the dip with a time constant near 45 ns, and the charge it leaves on the loads keeps about 0.1 mA in the supply for a microsecond. Cut-down runs of the clamped phase (followers off), read 60 ns after bias_en, recorded three remedies: a five times wider precharge switch with the precharge mirror twice as wide (-65 against -69 mV at slow_hot), a narrower replica diode (7 and 6 um against 8.7 um: -55 and -36 mV at slow_hot, +16 and +62 mV at fast_hot), and the second stage's balance replica from 14 to 26 um (the kick moves between slow_hot and fast_hot). Every variant kept a spread of 80 to 100 mV between slow_hot and fast_hot, so none was adopted. Whole-macro wake runs with the followers on beside the clamp put the follower bias net at release 7.0 mV from its settled level at slow_hot (1.4 mV at typ, 1.7 mV at fast_hot) and the supply current at READY 0.12 mA from its settled value at slow_hot and 0.20 mA at fast_hot, where the pins also sit 2.7 mV low in power-down.

Power-down operating point lost with a floating clamp follower drain
   Once the clamp current comparators left the IF common-mode cell, the clamp follower's drain had no path while its header was off. The operating point of the power-down stability bench then needed source stepping and landed with the pins at 1 mV, and the power-down loop showed no gain. A 0.5 um nMOS now holds that drain low while the header is off, and the power-down and clamped margins at slow_cold are 83.8 and 53.3 degrees again.

Clamp follower switched off at the release
   Turning the clamp follower's sink and header off with the release kicked the follower bias net by about 10 mV at fast_hot, and READY came 4 ns before the supply current settled. The clamp follower now runs whenever the bias is on, so the release only opens the pin switches, and the reference core carries its current as well.

Wake runs stopped at nodes iref and clk
   With gear and reltol 1e-3 a wake run at fast_cold stopped at 245 ns, a clock edge inside the overlap, with 'timestep too small' at node iref, with either of two detector stand-ins and with either sparse solver. With trapezoidal integration that run went through, but the slow_cold run rang from point to point after bias_en (the supply current alternated in sign between time points) and stopped at 133 ns at node clk. With reltol 1e-4 both ran through under either method, at about twice the CPU time. Start-up runs with the stand-in stopped as well, at nodes iref and pd, and twice at the stand-in's own output branch, which points at the stand-in's steep output as one cause. CI's time bound holds the whole-macro decks at gear with reltol 1e-3 with the transistor detector, and a run that stops leaves its row without a figure. The circuit node behind the stops was not found. The whole-macro decks also use KLU, because the default sparse solver took three times as long per iteration on the 962-transistor sequencer at slow_cold (30.6 against 9.3 s for 60 ns of the sequencer alone) and fell back to gmin stepping for its operating point.

Power-on reset slowed by its own resistors
   Bringing the power-on reset to 0.3 uA at fast_hot took 4.5 times the divider's rhigh and 2.7 times the reference's. An rhigh's end capacitance grows with its length as its resistance does, so the divider tap then lagged a 1 us ramp by microseconds, and the reference node trailed the tap, which let the comparator trip early. A stack at a third of the former current density (1 by 30 um at a third of the current) moved the release level from 0.54 V at slow_hot to 0.78 V at slow_cold, so the stack keeps the former density at 0.5 by 40 um. A MIM from the supply to the tap now carries it along a ramp, a second one keeps the reference above the tap, and the release delay runs on a copy of the reference current, so it cannot start before the reference is up. The second MIM sits in a narrow window. At 10 by 10 um the reset after a 1 us ramp fell to 1.4 ns at fast_hot, and at 12 by 12 um por covered only 0.69 of the second half of the dip to 0.5 V at slow_cold. Coupling it from por instead of the supply loaded the output and stopped the 100 us ramp at its release (timestep too small at slow_cold and fast_cold), and coupling it through a diode made the reset length swing with temperature (312 ns at slow_cold against 727 ns at fast_hot).

Power-on reset late in a dip at slow_cold and 1.32 V
   The supply MIM on the reference drags it down when the supply falls, and it recovers through 10 Mohm. With slow devices at -40 C and a 1.32 V supply, por asserts 5.9 us into the dip to 0.5 V, after the bench's hold window opens (dip_held -0.002), where the circuit before it asserted after 3.4 us. The por bench runs the five corners only, and at slow_cold por asserts 5.0 us into the dip. This stays open.

Runts from an AND ahead of the input clock gate
   An AND of clk and awake ahead of the sequencer's input clock gate stops the gate's clock buffers in power-down, but awake rising while clk is high raised the gate's clock input while its latch was still open, and PD while clk was high cut the gated pulse short. A transistor sweep of PD edges and pulses across the clock cycle at typical gave 32 gated pulses that were shorter than 4 ns or began up to 3.3 ns after a clock edge, the shortest 0.2 ns wide. The gate now has an OR ahead of it that holds its clock input high in power-down and takes hold only after a delay cell, and the same sweep gives no pulse shorter than 5.0 ns and no edge away from the clock's at the five corners.

Set-reset latch in the sequencer's clock path
   A latch of kit NOR gates, set only while clk was low, was tried in place of the input clock gate. OpenROAD's clock tree builder followed the clock into the latch's loop. It ran out of memory with the latch cleared from the gated clock and stopped on signal 11 with the latch cleared from clk, also with set_sense -stop_propagation on the latch's clock inputs.

Delay cell removed in placement
   The buffer removal in global placement took out the input gate's delay cell and tied both inputs of its NOR to awake. set_dont_touch on the cell stopped the resizer with RSZ-3006, so flow/pre_floorplan.tcl marks the cell's output net instead.

Whole-macro runs stopped in the clean-clone CI run of 2cfe7ab
   With gear, reltol 1e-3 and KLU, the reference of every whole-macro bench stopped at typ (20.6 ns) and slow_cold (35 ns) with 'timestep too small' at node clk, every start-up run stopped between 1.7 and 2.0 us at nodes pd, clk and iref, and the fast_cold wake run at 985 ns at node iref. The bench clock falls at every multiple of 10 ns, and the reference released PD on such an edge, where the release and the clock switch the OR ahead of the sequencer's input clock gate together. The typ reference of that run, with its release moved to 22.5 ns, ran through in a scratch run. The start-up stops lie near clock edges after the power-on reset's release. Reltol 1e-4 ran the wake decks through at every corner with an ideal stand-in for the detector, at twice the CPU time. Neither change was run through CI, so the rows stay pending.

Settle detector window narrowed by the buffer bias
   The detector took its unit current from the IF buffer's bias diode, which the constant-gm loop runs below the 100 uA of the detector's own bench, most of all at the cold corners, so its window in the macro was narrower than the bench showed, while the settled clamp sense of the nominal core sat near -1 mV. In the overlap bench cm_ok stayed low on 21 of 100 samples at slow_cold and on 5 of 100 at tt, 1.08 V, -40 C (none at 125 C), whose clamp sense lay at -1.3 to -3.6 mV. The detector now mirrors the 50 uA reference diode through seven 1/2 um devices in series, which holds its window at -4.95 to -5.25 and +4.85 to +5.15 mV over the five corners. That alone left one sample of slow_cold low (sample 44, clamp sense -3.60 mV), because the clamp sink at a sixth of an IF sink left the settled clamp current 7 to 11 uA on the sourcing side at every corner. At 34.4 um the clamp sink centres it (-0.35 to +0.74 mV at the five corners), and cm_ok is high on all 300 samples of the two overlap rows.

Start-up runs stopped at clock edges
   With the detector on the reference bias, the start-up run of sample 44 at slow_cold stopped with 'timestep too small' at 2.006 us, about 1 ns after a rising clock edge, where the gated clock reaches the state flops. Typical start-up runs with two of the changes below stopped at 2.095 and 2.105 us, each on a rising edge of the bench clock. The node that ngspice names (iref, pd or clk) is one of the first nodes that the decks declare, and at the stop none of them moves. In the stopped runs several inner nodes of the sequencer's NAND and NOR stacks sit 0.2 to 0.4 V outside the rails, held only by leakage. Scratch runs of the same decks tried, one change at a time: no KLU (same stop, 2.5 times the CPU), gmin 1e-11 (stop at 0.71 us), vntol 1e-5 with abstol 1e-10 (1.84 us), itl4 100 (same stop), device bypass off (same stop), a largest step of 0.5 ns (2.016 us), rshunt 1e12 (2.056 us), gear of order 1 (0.63 us), a buffer (sg13g2_buf_4) after each clock gate (2.095 us at typ, 1.105 us at fast_cold), the bench clock 0.5 ns later (1.73 and 1.84 us), and a bench clock with tanh edges (the references stopped at 29 and 79 ns). trtol 1 and reltol 1e-4 passed the first stop, but a whole start-up run with either exceeded the bench's 30 minutes, and with trtol 1 the typical run stopped again at 2.105 us. None of these changes was kept, and the start-up rows stay without a figure where their runs stop.


Power-on reset with a reference that follows the resistor corner
   The reset compared a divider tap (0.424 of the supply in reset) with the top of a stack of long nMOS diodes fed from the supply through rhigh. That reference rose with the current of a low-resistance (bcs) rhigh and with the threshold of slow devices, so at 1.08 V the reset never released with slow devices and bcs passives at -40 and 125 C, nor with typical devices and bcs passives at 125 C, and it released at 0.67 to 0.75 V with fast devices and wcs passives. A detector referenced to an nMOS threshold alone moved about 105 mV each way with process. A junction reference (an HBT's base-emitter voltage, a quarter of it from a ladder of equal pMOS diodes, plus the offset of a 100 to 1 input pair) put the DC release at 0.87 to 0.90 V everywhere, but fed from rhigh its comparator had 5 to 10 nA at -40 C, so the 100 us ramps released over 1.0 V, the 100 us fall asserted late at 8 of 15 corners and a dip at ss, -40 C was missed. A loop that sets its current from the base-emitter voltage less an nMOS gate voltage across rhigh gives 13 to 37 nA, the most at -40 C, and met every row except one: at ff, bcs, 125 C the reset let go for 100 ns at 0.55 V on the 1 us ramp, because the inverter after the comparator read a comparator output at half the supply as a release. Skewing that inverter towards its pull-down removed the glitch. The vertical pnp (pnpMPA) in place of the HBT released at 1.01 to 1.08 V, and every way of lowering that (a larger tap, a smaller input ratio, a fifth ladder diode) let the reset go at 0.57 to 0.61 V on the 10 ms ramp at ss, -40 C, where the loop is not yet running. Single runs of the HBT and pnp versions stopped with 'timestep too small' as the reset switched, mostly at one corner of fifteen, and shuffling the device order of the netlist moved such stops to other corners. The run at fast_cold stopped every time at the same point of the slow fall, as the skewed inverter switched, until 3 by 3 um of MIM on its output softened the edge. Capacitance on the comparator output instead held the reset through the dip at ss, -40 C. That reset met every por row at the five corners and the fourteen crossings (signoff sim runs of 432afd8). In the core, though, the operating point of the mismatch decks failed on 7 of 100 samples at tt, 1.08 V, -40 C and the overlap bench lost two samples (clean-clone CI run of 5683d9d), after gmin stepping, source stepping and the transient fallback. The reset alone needed the transient fallback on 23 of 100 such samples, and on none without its dip detector, whose peak-hold well node floats at DC. A junction and 8000 um of rhigh from the supply to that node made the reset alone converge on all 200 samples at -40 and 125 C, but the mismatch decks still failed on 5 of 100 samples at -40 C, and nodesets or the direct Newton attempt rescued only some of them. The former reset was put back for a time, with its crossing rows open.

Power-on reset that stalled the core's operating point
   In the junction-referenced reset the HBT (VBIC) stalled source stepping of the cell alone on 8 of 50 mismatch samples at 125 C, and a substrate pnp (pnpMPA, 1 by 2 um) in its place on none. With the pnp the release came at 1.01 to 1.08 V, and a tap at 0.330 of the supply with a 50 to 1 input pair brought it to 0.87 to 0.93 V, but then the reset let go at 0.58 to 0.67 V on the 100 us ramp at ss, -40 C, while the loop's node b still trailed the ramp. A 24 um MIM from the supply to b in place of 18 um carries b along. In the core's mismatch deck at tt, 1.08 V, -40 C the junction from the supply to the dip detector's well node was forward-biased by gmin stepping and lost 2 of 100 samples, so it was removed and rhigh alone sets that node. Four samples were still lost with the pnp named. The ladder that divides the pnp's voltage carried 6 pA at slow_cold, the loop had a state without current, and removing the hysteresis or widening the ladder each rescued a lost sample. The ladder is now 4 um wide (22 pA at slow_cold, where 10 um let the reset go early at four hot corners), a start-up pulls the loop's mirror gate down while b is low, and the mismatch and overlap benches retry a failed operating point from the other start (gmin stepping alone or the direct iteration). In own runs all 200 samples at -40 and 125 C then had an operating point, two of them after the retry. Shuffled device orders of the por bench still stopped with 'timestep too small' as the reset switched in 2 of 120 runs. The order in the netlist runs through at every corner and crossing.

Model fit without an operating point under a planted fault
   With the first IF stage's loads typed 1.4 um long (the planted fault of the IF amplifier), the RF block of the model fit at slow_cold found no operating point by Newton, gmin or source stepping, and ngspice fell back to a transient operating point, which the model bench refuses. The fault run then gave no figure, and the fault counted as not caught in the clean-clone CI run of 191bf09. A block whose deck starts with the direct Newton attempt now tries once more from gmin stepping alone (noopiter), which converged on that case and gave -1.29 dB against the row's 3 dB.
