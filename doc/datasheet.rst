gosmix datasheet
================

gosmix downconverts a 28.5 GHz RF signal with a 28 GHz LO to a differential 500 MHz IF on IHP SG13G2. It is a hard macro with single-ended 50 Ohm RF and LO ports, a differential IF that each side AC-couples into 50 Ohm, a power-down pin and a READY flag. A MOSFET-C quad of sg13_lv nMOS, biased in the linear region at VDS = 0 with the LO on the drains and the RF on the gates, feeds a two-stage pMOS-input TIA, a two-pair IF amplifier and 50 Ohm source followers. The quad and the TIA are drawn together as gosmix_quadtia.

Each figure below names its source and the run that made it:

.. list-table::
   :header-rows: 1

   * - Source
     - Meaning
   * - extracted
     - the drawn quad and TIA as extracted (capacitance only), the rest of the macro as schematic
   * - schematic
     - the kit's devices with junction areas and estimated wire loads, the sequencer as transistors from its synthesised netlist
   * - model
     - the Verilog-A model, with parameters fitted from block simulations at the same corner
   * - RTL, routed
     - the sequencer's SystemVerilog in Icarus, and its block routed by the stock OpenROAD flow

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf
     - in
     - RF, single-ended 50 Ohm, 28.5 GHz
   * - lo
     - in
     - LO, single-ended 50 Ohm, 28 GHz, 0 dBm
   * - iref
     - in
     - reference current, 50 uA into the pin
   * - clk
     - in
     - 100 MHz clock
   * - pd
     - in
     - power-down, asserted high
   * - ifp, ifn
     - out
     - differential IF, each side AC-coupled off the macro into 50 Ohm
   * - ready
     - out
     - high when the IF path has settled
   * - vdd, vss
     - supply
     - 1.2 V nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - LO drive
     - 0 dBm available from 50 Ohm at 28 GHz
   * - IF load, each pin
     - 10 nF coupling capacitor into 50 Ohm, 150 fF of pad
   * - RF, LO, clock and PD pins
     - 150 fF of pad each, driven from 50 Ohm

The five sign-off corners are typ (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss, 1.08 V, -40 and 125 C, wcs resistors and capacitors) and fast_hot and fast_cold (ff, 1.32 V, 125 and -40 C, bcs resistors and capacitors).

Operation
---------

The RF balun drives the quad's gates through the tap of its primary, which steps the voltage up about 10 dB and resonates with the pad and the gates near 28.5 GHz. The tuning MIM is sized for the extracted gate capacitance, so that the slow and fast capacitor corners lose about the same gain. The LO balun drives the drains through the full primary, and a shunt rppd across its secondary sets the LO port near 50 Ohm and the drain swing near 0.15 V a side. The quad's sources are the TIA's virtual ground at vcm, the LO centre tap. The bias distributor derives vcm from vg, the RF centre tap, through a replica of a quad device, so every quad device keeps about 0.25 V of overdrive at every corner.

The TIA outputs sit about 0.21 V above vcm. nMOS sinks, ratioed to the offset sink of the common-mode sense and held at the same drain voltage, take the feedback resistors' DC current, so the quad carries no DC current at rest. The TIA's feedback pole (rsil against a MIM) moves from about 0.9 GHz at slow_hot to 2.4 GHz at fast_cold, and capacitors across the degeneration of both IF pairs hold the band edge at slow_hot. The IF response therefore peaks about 6 dB above its 100 MHz gain near 1.4 GHz at fast_cold (extracted core, the IF response plot below). The IF amplifier and the followers take their currents from a constant-gm loop against rppd, and the TIA and the IF amplifier are fed through long pMOS supply headers that open with the bias.

The IF common-mode loop (gosmix_ifcm) senses both pins through a resistive divider and compares their mean with vifcm in one amplifier whose input pair runs at 1 uA from iref in every state. In operation it sets the follower gate bias. A clamp follower, a 1/6 replica of a follower and its sink driven from the same bias net, runs whenever the bias is on, and pin switches join it to the pins through a 100 Ohm sense resistor while the clamp is on. The followers are 180 um wide, so that their gates sit 0.13 V under the supply at 1.08 V and 125 C and leave headroom to the loop's output stage and the precharge source. In power-down a 1.5 uA hold drives the pins through the pin switches.

Power-down and wake-up
----------------------

PD high resets the sequencer and forces bias_en and buf_en low, clamp_en high and READY low. A power-on reset (gosmix_por) acts on the same gates while the supply is below its threshold. That threshold is set where a tap at 0.330 of the supply passes a quarter of a substrate pnp's base-emitter voltage plus the offset of a 50 to 1 pMOS pair, so it follows neither the resistor corner nor the MOS threshold. On release a clock gate opens, a two-flop synchroniser takes the release and bias_en rises. A precharge window of 30 to 70 ns (gosmix_ifpre, timed from the buffer bias) sets the follower bias net from a replica diode while the clamp follower holds the pins, and the loop takes over. The IF amplifier's start (its outputs step from about 0.1 V to their working level) reaches only the follower gates, because the followers' headers and sinks are still off. Eight cycles after bias_en the sequencer raises buf_en, and the followers turn on beside the clamp, so the loop settles through them while the clamp still holds the pins. The settle detector (gosmix_cmdet) compares the two ends of the clamp's sense resistor and raises cm_ok while the clamp current lies within a window of about plus and minus 50 uA. After an overlap of at least 12 cycles and three consecutive high samples of cm_ok, the sequencer lowers clamp_en, which only opens the pin switches, and raises READY four cycles later. The clamp then carries almost nothing, so nothing is handed over at release. The first wake after a power-on reset also waits 250 cycles from buf_en while the followers charge the empty loads. The Sequencer section gives the cycle counts.

The followers turn on with the follower bias net 40 to 70 mV under its active level at the slow corners, because the precharge replica leaves it low and the clamped loop, which sees only the pins held by 10 nF, moves it slowly. The pins then dip by up to 30 mV, and the active loop removes the dip in about 100 ns (Design failures).

Each wake-up and start-up run first simulates a reference: the core alone for 400 ns, held active at the same corner and mismatch sample, with a sequencer beside it that runs into its final state. Its supply current, IF common mode and follower bias net over the last 100 ns are the settled values, and the settle time is the last time the one-period average of the macro's supply current lies outside 2% of that current or its common mode outside 10 mV. The macro run ends 0.5 us after READY. The long runs below show that the reference is the settled state.

After a supply ramp the two 10 nF coupling capacitors start empty. The power-on reset ends 0.14 us after a 1 us ramp at typical, 0.11 us after it at fast_hot and 0.48 us after it at slow_cold (por bench, clean-clone CI run of 094c499). The followers charge them through the 50 Ohm loads with a time constant near 0.5 us, and the charge current falls inside 2% of the supply current about 2.2 us after buf_en at slow_cold, so the cold wait of 250 cycles (2.5 us) covers it.

Power-down current by block at ff, 1.32 V, 125 C, with PD high and the clock running, from the pdblocks deck of bench/long.toml (each block on its own supply, the macro's wiring), signoff sim on commit 094c499. The total at each commit is wake.pd_idd_ua:

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
   * - TIA, through its header
     - 0.94
   * - IF amplifier, through its header
     - 0.70
   * - IF buffers
     - 0.27
   * - IF common-mode loop
     - 3.71
   * - Precharge timing
     - 0.12
   * - Settle detector
     - 0.01
   * - Bias (reference, constant-gm loop, generators)
     - 1.06
   * - Power-on reset
     - 0.72
   * - Sequencer
     - 2.17
   * - Total
     - 9.70

The aim of 8 uA is not reached. Of the loop's 3.71 uA, the hold source takes 1.9 uA, about 1.1 uA of which the follower sinks leak off the pins, and the amplifier's tail and reference branch take 1.7 uA.

Sequencer
---------

The sequencer is synthesised from rtl/gosmix_seq.sv into sg13g2 cells. The transistor benches simulate that synthesised netlist as transistors (78 cells, 980 transistors, 20 of the cells flip-flops). The routed netlist of the flow below was timed with its parasitics but not simulated in ngspice.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 100 MHz clock
   * - pd
     - in
     - power-down, asserted high, asynchronous
   * - por
     - in
     - power-on reset from gosmix_por, asserted high, asynchronous
   * - cm_ok
     - in
     - clamp current within its window, from gosmix_cmdet, asynchronous
   * - bias_en
     - out
     - bias and supply headers on
   * - buf_en
     - out
     - IF output followers on
   * - clamp_en
     - out
     - IF clamp on
   * - ready
     - out
     - READY

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - BUF_CYCLES
     - 8
     - clock edges from bias_en to buf_en
   * - OVERLAP_CYCLES
     - 12
     - clock edges from buf_en to the earliest clamp release
   * - OK_CYCLES
     - 3
     - consecutive high samples of the synchronised cm_ok that release the clamp
   * - COLD_CYCLES
     - 250
     - cold wait after a power-on reset, in clock edges from buf_en
   * - HOLD_CYCLES
     - 4
     - clock edges from the clamp release to READY

Edges are counted from the release of PD and por, the first rising clock edge after it being edge 1. A two-flop synchroniser takes the release, and bias_en rises at edge 3. buf_en rises BUF_CYCLES edges later (edge 11), while clamp_en stays high, so the followers are on beside the clamp before it lets go. cm_ok passes its own two-flop synchroniser. From the first edge with buf_en high, the sequencer counts the edges at which the synchronised cm_ok is high, and any low sample restarts the run. clamp_en falls at the first edge that completes a run of OK_CYCLES and lies at least OVERLAP_CYCLES edges after the edge at which buf_en rose (edge 23). READY is registered from the final state and rises HOLD_CYCLES edges after clamp_en falls. With cm_ok already high when buf_en rises, clamp_en falls at edge 23 and READY rises at edge 27.

The overlap is there because cm_ok can be steady within a few cycles of buf_en, while in transistor simulations at the slow corners the IF common mode and the supply current needed about 140 ns to settle once the followers were on beside the clamp. At 100 MHz the default of 12 edges covers that time, and buf_en comes 8 edges after bias_en so that the followers start after the precharge window at slow_cold.

After a power-on reset the coupling capacitors of the IF loads are empty. A flag (warm) is cleared asynchronously by por and never by PD. It is set at the edge that ends a cold wait of COLD_CYCLES edges counted from the edge at which buf_en rose, which is edge 261, so the wait must run to its end while awake. While the flag is clear, clamp_en falls only once the cold wait has ended and the cm_ok run is complete, which makes edge 261 the earliest clamp release and edge 265 the earliest READY of a cold start. The cold wait is longer than the overlap and so covers it. A PD during the cold wait leaves the flag clear, and the next wake waits the whole count again. Every wake with the flag set skips the cold wait and waits for the overlap only.

PD and por reset the sequencer asynchronously and force bias_en and buf_en low, clamp_en high and READY low at once through gates at the outputs, for a pulse of any width. Each output is also gated by the one before it, so buf_en is never high without bias_en, clamp_en never falls without buf_en, and READY is never high with the clamp on. A clock gate (sg13g2_lgcp_1) stops every flop in power-down. An OR ahead of it holds its clock input high in power-down, so only that OR's input sees the free clock (about 0.01 uA at fast_hot). The OR lets go as soon as PD or por is released, which can only lower the gate's clock input, and takes hold only after awake has been low for the delay of a kit delay cell (sg13g2_dlygate4sd3_1), by when the gate's latch holds 0. A PD pulse shorter than that delay never reaches the OR, and a longer one that begins while clk is high holds the gated clock high until clk is low after the release, rather than cutting its pulse short. A second gate stops the state registers in the final state and is open in every other state.

One counter serves the follower delay, the overlap, the cold wait and the hold. It is a 9-bit LFSR, which needs no carry chain and so costs about 120 transistors less than a binary counter. It is held at zero while bias_en is low and runs from bias_en. It stops at the end of the overlap, or at the end of the cold wait while the flag is clear, and stays there until the clamp is released. The end of the wait is then held by the counter's state and needs no flip-flop of its own. From the clamp release the counter runs again from zero and stops at the end of the hold. The follower delay and the cold wait together must fit in its 511 states, and OVERLAP_CYCLES must lie between 1 and COLD_CYCLES. The RTL checks both at elaboration.

rtl/gosmix_seq_tb.sv is its self-checking testbench in Icarus Verilog 13, with the kit's Verilog cell models. A behavioural core raises cm_ok a settling time after bias_en rises and drops it when bias_en falls. Some cases drive cm_ok instead, one level per clock cycle. The testbench counts clock edges from the release and predicts every output from the rules above, with its own copy of the warm flag, which por clears and the end of a cold wait sets. The outputs are compared with the prediction 1 ps after every clock edge, PD or por change and output change. Cases whose clamp release and READY edges follow directly from their stimulus also check those edges against values worked out by hand. The testbench also checks the order of the outputs, that PD or por forces them at once, that por clears the warm flag, and that no output is unknown after the power-on reset.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
   * - power-on reset with PD low
     - por high from time zero with PD low and cm_ok unknown until the supply is up, then released (clamp release at edge 261, READY at edge 265)
   * - wake from steady power-down, cm_ok before buf_en
     - 500 ns of PD, cm_ok 23 ns after bias_en (clamp release at edge 23, the end of the overlap)
   * - wake from steady power-down, cm_ok after buf_en
     - 500 ns of PD, cm_ok 413 ns after bias_en
   * - release close to a clock edge
     - releases 1, 0.1 and 0.01 ns before and after a rising edge
   * - PD pulses shorter than a cycle
     - pulses of 0.03, 1.7 and 9.2 ns at six points of the cycle after 15 different edges, in the synchroniser, the follower delay, the overlap, the wait for cm_ok, the hold count and READY
   * - PD during the wait for cm_ok
     - 203 ns of PD while the sequencer waits for cm_ok
   * - cm_ok chatters in runs shorter than OK_CYCLES
     - cm_ok 101101100111, one level a cycle, the first seen by the run at edge 23 (clamp release at edge 34)
   * - cm_ok high before buf_en, dropping in the run
     - cm_ok high from edge 7 and low for one cycle two samples into the run, which is complete again at edge 17 (clamp release at edge 23)
   * - cm_ok steady from buf_en
     - cm_ok high from just after the edge at which buf_en rises (clamp release at edge 23)
   * - cm_ok steady only after the overlap end
     - cm_ok high from edge 7, with the synchronised cm_ok low at edge 23 only (clamp release at edge 26)
   * - cm_ok slow to fall
     - cm_ok falls 30 ns after bias_en, across a 4 ns pulse
   * - cm_ok never comes
     - 1200 cycles in which READY must stay low
   * - supply dip with PD low
     - por for 318 ns after READY, then the cold wait
   * - PD during READY
     - 250 ns of PD after the cold start before it, then a wake without the cold wait
   * - supply dip during power-down
     - por for 150 ns with PD high, then the cold wait
   * - PD during the cold wait
     - 203 ns of PD 200 edges after buf_en, then the whole cold wait again
   * - PD in the last cycle of the cold wait
     - PD 1.3 ns before edge 261, then the whole cold wait again
   * - PD after the cold wait, before cm_ok
     - PD 0.5 ns after edge 261 with cm_ok low, then a wake without the cold wait (clamp release at edge 23)
   * - cm_ok drops as the cold wait ends
     - the synchronised cm_ok low at edge 260 only (clamp release at edge 263)
   * - cm_ok long after the cold wait
     - cm_ok 9.4 us after bias_en, more than one counter period after the end of the cold wait

The RTL testbench has no gate delays, so a PD pulse shorter than the flip-flops' reset pulse width is carried by the gates at the outputs and is not shown by this bench.

flow/seqflow.sh takes the RTL through the stock OpenROAD flow on the kit's platform, repaired at the slow and fast Liberty corners, and routes, fills and extracts the block. It keeps the input gate's delay cell, which the buffer removal in placement would otherwise take out. OpenROAD then times the routed block with its parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner per session, with a 5% derate. The second clock gate clocks the state registers after the synchronisers, so hold is checked there with the propagated clock, and the worst hold path runs between the two flops of the release synchroniser. The seqsim and seqflow figures are in the characteristics table.

Settle detector
---------------

gosmix_cmdet is a window comparator on the difference of two analog nodes. It sits in gosmix_ifchain on the two ends of the clamp's sense resistor (vsw and vclamp), enabled by the precharge cell. cm_ok is high while a - b lies inside a window of about plus and minus 5 mV and low outside it. With en low, cm_ok is low, every internal node is held and the cell draws leakage only.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - a, b
     - in
     - compared nodes, common mode 0.28 to 0.55 V
   * - iref
     - in
     - gate of the reference diode (10/1 um nMOS at the 50 uA reference), mirrored only
   * - en
     - in
     - enable, asserted high
   * - cm_ok
     - out
     - high while a - b is inside the window, CMOS levels
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Each edge is a comparator of its own. A pMOS pair of 12/6 um with its bulk on the tail node drives a 2/32 um nMOS mirror, a small second stage compares the pair's two drains, and an output stage restores CMOS levels. The second stage switches where the two drains are equal, so each edge is taken with the pair's drains at one voltage. The upper comparator sees a less I R against b, and the lower one a plus I R, where I is 0.2 uA and R an rppd of 26.5 kOhm. The half-width of the window is therefore I R, and the two resistors' length sets it. A pMOS sources the current into the lower resistor and a matched nMOS sink draws it out of the upper one, so a carries only the difference of the two currents. The input pairs load a and b with their gates.

The cell's unit current of about 0.37 uA is mirrored from the reference diode by seven 1/2 um nMOS in series, and stays within 6% of that over the five corners and from -40 to 125 C at 1.08 V. A stack of four 0.3/1 um devices moved by a factor of two over the same range. The half-width therefore follows only the rppd sheet resistance, as the clamp's 100 Ohm rppd sense resistor does, so the window holds about plus and minus 50 uA of clamp current at every corner. The cell draws about 3.2 uA from vdd at typical.

While en is low, the pMOS bias line is pulled to vdd so that every pMOS mirror is off, the comparators' internal nodes are held low and both output stages are held high, so cm_ok cannot rise on enable before both comparators have decided.

The testbench cmdet (bench/cmdet.sp) drives a and b from ideal sources at common modes of 0.32 and 0.45 V and takes iref from the macro's bias cell on the 50 uA reference, as in the macro. It sweeps a - b from -20 to +20 mV in 0.1 mV steps, upwards and downwards at each common mode, and takes each edge where cm_ok crosses vdd/2. cmdet.lower_mv and cmdet.upper_mv are the outermost edges of the four sweeps, and cmdet.width_mv is the narrowest of their windows, so a hysteresis counts against both. A sweep in which cm_ok never rises, is high at either end or crosses vdd/2 more than twice fails the bench. The supply current with en low is the mean of the second half of a 200 ns transient. A run takes about 3.5 s.

Nominal window at the five corners, with the macro's bias cell on the 50 uA reference, from signoff sim runs of commit 20b4731:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower edge (mV)
     - Upper edge (mV)
     - Narrowest window (mV)
     - Supply, en high (uA)
     - Supply, en low (nA)
   * - typ
     - -5.05
     - 5.05
     - 10.0
     - 3.19
     - 0.06
   * - slow_cold
     - -4.95
     - 4.85
     - 9.7
     - 2.90
     - 0.01
   * - slow_hot
     - -5.25
     - 5.15
     - 10.3
     - 3.11
     - 1.05
   * - fast_hot
     - -4.95
     - 4.95
     - 9.7
     - 3.45
     - 9.30
   * - fast_cold
     - -5.15
     - 5.15
     - 10.2
     - 3.38
     - 0.12

Edges over 100 mismatch samples at 1.08 V, from the same runs, each sample with its own bias cell. The rows of the specification take the typical process, and the slow process with wcs resistors is shown beside it.

.. list-table::
   :header-rows: 1

   * - Process, temperature
     - Lower edge, mean and sigma (mV)
     - Lower edge, range (mV)
     - Upper edge, mean and sigma (mV)
     - Upper edge, range (mV)
     - Narrowest window (mV)
   * - tt, -40 C
     - -4.94, 0.60
     - -6.25 to -3.35
     - 4.86, 0.58
     - 3.35 to 6.05
     - 7.3
   * - tt, 125 C
     - -5.04, 0.58
     - -6.35 to -3.47
     - 4.94, 0.53
     - 3.55 to 6.15
     - 7.6
   * - ss, -40 C
     - -4.91, 0.60
     - -6.25 to -3.35
     - 4.81, 0.58
     - 3.25 to 5.95
     - 7.3
   * - ss, 125 C
     - -5.20, 0.58
     - -6.55 to -3.65
     - 5.11, 0.54
     - 3.75 to 6.25
     - 8.0

In the macro the window must contain the clamp current to which the loop settles once the followers are on beside the clamp. The overlap bench (bench/overlap.sp) holds the core with bias_en, buf_en and clamp_en high, the macro's bias and detector, the IF loads and RF and LO quiet, and takes its operating point. The clamp sense (vsw less vclamp) lies between -0.35 mV (slow_cold) and +0.74 mV (fast_hot) at the five corners. Over 100 mismatch samples at 1.08 V it lies between -2.87 and +3.05 mV with typical devices and between -2.87 and +2.93 mV with slow devices and wcs passives, at -40 and 125 C, and cm_ok is high on every sample (signoff sim runs of commit 20b4731).

The flag is slow. In scratch transients of commit 1e7b6c2 at common mode 0.32 V, a step of a - b from zero to 10 mV beyond either edge, or back after 0.3 to 0.6 us, moved cm_ok 50 to 330 ns later over the five corners. After en rises with a - b at zero, cm_ok rises 0.72 us (fast_cold) to 1.29 us (slow_hot) later, because the 0.7 uA tails charge the pairs' tail nodes and wells and the loads' gates. With a - b outside the window cm_ok stays low throughout, and it falls within 1 ns of en.

Characteristics
---------------

The figures below come from the sign-off run named in the table's comment. Rows marked own row are the design's own. An empty cell is a corner where the row is not run or where the run gave no value. In that run the whole-macro reference stopped with 'timestep too small' at typ, so the wake, rewake, start-up and cold power-down benches gave no value there, the wake run stopped at slow_cold, the reference of the first mismatch sample of slow_hot stopped, and the start-up runs stopped at every corner but slow_hot (Design failures). Where a bench stopped at some corners, signoff lists no value for its rows, and their other cells are the figures the bench printed in the runs that finished. The wake-up misses 300 ns at every corner with a figure, because READY waits for the settle detector. The rows that miss their limit stand in signoff/pending with their reasons. The IF bandwidth is the frequency at which the gain falls 3 dB under its value at 100 MHz, with RF tones swept against the fixed LO through the RF balun. Where the bandwidth bench finds no -3 dB point inside its sweep, its figure is the sweep's end (3.0 GHz), flagged by bw_limited.

.. results begin
.. Generated by doc/results.py from the sign-off run of .ci/run on a clean clone of commit 094c499.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - Downconversion with positive gain, whole analog chain, typical (dB)
     - at least 0 at typ
     - extracted
     - 9.49
     -
     -
     -
     -
   * - Downconversion with positive gain, whole analog chain, every corner (dB)
     - at least 0
     - extracted
     - 9.49
     - 6.79
     - 9.1
     - 5.84
     - 5.5
   * - Conversion gain, RF -30 dBm at 28.5 GHz, LO 0 dBm at 28 GHz, IF 500 MHz (dB)
     - at least 3
     - extracted
     - 9.49
     - 6.79
     - 9.1
     - 5.84
     - 5.5
   * - IF bandwidth (-3 dB), small signal, driven through the quad (GHz)
     - at least 1
     - extracted
     - 1.87
     - 1.42
     - 1.1
     - 2.12
     - 2.78
   * - IIP3 from two -25 dBm tones at 28.5 and 28.6 GHz, IM3 at 400 and 700 MHz (dBm)
     - at least -10
     - extracted
     - -7.43
     - -8.3
     - -6.39
     - -6.02
     - -4.26
   * - Wake-up, PD release to READY, RF and LO quiescent (ns)
     - at most 300
     - schematic
     -
     -
     - 1.32e+03
     - 1.15e+03
     - 936
   * - READY rise less the time supply current (2%) and IF common mode (10 mV) settle (ns)
     - at least 0
     - schematic
     -
     -
     - 1.13e+03
     - 1.01e+03
     - 794
   * - Power-down supply current, bench reference excluded (uA)
     - at most 10
     - schematic
     -
     -
     - 4.28
     - 9.71
     - 5.02
   * - IF common mode in power-down against its active value (mV)
     - at most 50
     - schematic
     -
     -
     - 1.37
     - 1.65
     - 0.525
   * - Active power from the supply, LO drive excluded, typical (mW)
     - at most 30 at typ
     - extracted
     - 17.2
     -
     -
     -
     -
   * - TIA differential loop phase margin (deg)
     - at least 45
     - extracted
     - 62.1
     - 57.5
     - 74.9
     - 93.4
     - 53
   * - TIA common-mode feedback loop phase margin (deg)
     - at least 45
     - extracted
     - 62.6
     - 82.9
     - 83.6
     - 65.8
     - 62.9
   * - IF common-mode servo loop phase margin (deg)
     - at least 45
     - extracted
     - 62.6
     - 53.4
     - 67.6
     - 70.2
     - 59.7
   * - After a supply ramp and PD release, READY rises only after supply current and IF common mode settle (ns)
     - at least 0
     - schematic
     -
     -
     - 547
     -
     -
   * - Settled supply current after a supply ramp and PD release against an active reference core, so no loop is stuck (%)
     - at most 2
     - schematic
     -
     -
     - 0.19
     -
     -
   * - Verilog-A model against transistors on conversion gain, parameters from block simulations at the same corner (dB)
     - at most 1
     - model
     - 0.116
     - 0.196
     - 0.152
     - 0.254
     - 0.0838
   * - Sequencer self-checking bench failures
     - at most 0 at typ
     - RTL
     - 0
     -
     -
     -
     -
   * - Unknown outputs after reset in Icarus
     - at most 0 at typ
     - RTL
     - 0
     -
     -
     -
     -
   * - Worst setup slack, slow and fast corners with 5% derate (ns)
     - at least 0 at typ
     - routed
     - 7.86
     -
     -
     -
     -
   * - Worst hold slack, slow and fast corners with 5% derate (ns)
     - at least 0 at typ
     - routed
     - 0.111
     -
     -
     -
     -
   * - Routing and DRC violations of the routed sequencer
     - at most 0 at typ
     - routed
     - 0
     -
     -
     -
     -
   * - SSB noise figure, an estimate from .noise (dB)
     - at most 25 (stretch)
     - extracted
     - 21.4
     - 21
     - 24.7
     - 25.5
     - 22
   * - Conversion gain at typical (dB)
     - at least 6 at typ (stretch)
     - extracted
     - 9.49
     -
     -
     -
     -
   * - TIA differential loop gain at 500 MHz, at least 10 (own row) (dB)
     - at least 20
     - extracted
     - 9.24
     - 10
     - 5.52
     - 3.59
     - 11.9
   * - Phase margin of the vcm buffer, broken at its inverting input (own row) (deg)
     - at least 45
     - extracted
     - 84.5
     - 79.9
     - 85.9
     - 85.9
     - 85.7
   * - Largest loop-gain magnitude of the constant-gm loop, a positive-feedback loop that needs no crossover (own row) (dB)
     - at most -3
     - extracted
     - -5.32
     - -5.44
     - -5.16
     - -4.99
     - -5.6
   * - IF common-mode loop phase margin in power-down, broken at its pin sense (own row) (deg)
     - at least 45
     - extracted
     - 83.8
     - 81.8
     - 84.9
     - 89.9
     - 83.7
   * - IF common-mode loop phase margin while clamped with the bias on, broken at its pin sense (own row) (deg)
     - at least 45
     - extracted
     - 51.2
     - 48.8
     - 42.6
     - 51.8
     - 59.7
   * - Largest quad device current with RF and LO quiet (own row) (uA)
     - at most 20
     - extracted
     - 5.87
     - 5.35
     - 6.42
     - 6.93
     - 5.91
   * - Least vdss less abs(vds) of the quad devices, conversion bench (own row) (mV)
     - at least 0
     - extracted
     - 49.6
     - 11.2
     - 58
     - 110
     - 67.1
   * - Least vdss less abs(vds) of the quad devices, two -25 dBm tones (own row) (mV)
     - at least 0
     - extracted
     - 20.3
     - -18.3
     - 32.8
     - 84.7
     - 39.6
   * - Wake-up after a 300 ns power-down pulse that follows READY (own row) (ns)
     - at most 300 at typ
     - schematic
     -
     -
     -
     -
     -
   * - READY after a 300 ns power-down pulse rises only after supply current and IF common mode settle (own row) (ns)
     - at least 0 at typ
     - schematic
     -
     -
     -
     -
     -
   * - With PD low through the supply ramp, READY rises only after supply current and IF common mode settle (own row) (ns)
     - at least 0 at typ
     - schematic
     -
     -
     -
     -
     -
   * - With PD low through the supply ramp, settled supply current against an active reference core (own row) (%)
     - at most 2 at typ
     - schematic
     -
     -
     -
     -
     -
   * - Follower bias net over the clock period before the clamp releases, against its settled value (own row) (mV)
     - at most 2
     - schematic
     -
     -
     - 0.28
     - 0.0695
     - 0.263
   * - Supply current over the clock period before READY, against its settled value (own row) (mA)
     - at most 0.1
     - schematic
     -
     -
     - 0.0638
     - 0.079
     - 0.0504
   * - Conversion gain of the fitted model in the conversion bench's conditions (own row) (dB)
     - at least 3
     - model
     - 9.37
     - 6.59
     - 8.95
     - 6.09
     - 5.41
   * - Reset held while the supply lies between 0.4 and 0.8 V on the 1 us, 100 us and 10 ms ramps and the slow fall, as por over the supply (own row)
     - at least 0.9
     - schematic
     - 0.992
     - 0.939
     - 0.995
     - 0.997
     - 0.993
   * - Lowest supply at which por is released on the 100 us and 10 ms ramps (own row) (V)
     - at least 0.8
     - schematic
     - 0.888
     - 0.887
     - 0.864
     - 0.865
     - 0.909
   * - Highest supply at which por is released on the 100 us and 10 ms ramps, below the lowest operating supply of 1.08 V (own row) (V)
     - at most 1
     - schematic
     - 0.914
     - 0.907
     - 0.896
     - 0.902
     - 0.933
   * - Release level less the assert level on the slow fall, so a supply at 1.08 V never asserts por again (own row) (mV)
     - at least 20
     - schematic
     - 33.9
     - 34.2
     - 33.1
     - 30
     - 34.1
   * - Reset length after a 1 us ramp passes the release level (own row) (ns)
     - at least 200
     - schematic
     - 401
     - 654
     - 538
     - 455
     - 305
   * - Reset held over the second half of a 10 us dip of the supply to 0.5 V, as por over the supply (own row)
     - at least 0.9
     - schematic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Reset length after the supply comes back from the dip and passes the release level (own row) (ns)
     - at least 200 and at most 5000
     - schematic
     - 554
     - 547
     - 717
     - 560
     - 349
   * - Settled supply current of the power-on reset (own row) (uA)
     - at most 1
     - schematic
     - 0.425
     - 0.284
     - 0.28
     - 0.723
     - 0.649
   * - Settle detector's supply current with en low and ib biased (own row) (nA)
     - at most 50
     - schematic
     - 0.0628
     - 0.00617
     - 1.05
     - 9.3
     - 0.118
   * - Settle detector's supply current with en high, a - b at zero (own row) (uA)
     - at most 5
     - schematic
     - 3.19
     - 2.9
     - 3.11
     - 3.45
     - 3.38
   * - After a supply ramp and PD release, READY rises only after supply current and IF common mode settle, on mismatch sample 44 of slow_cold (own row) (ns)
     - at least 0 at slow_cold
     - schematic
     -
     -
     -
     -
     -

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source
     - Result
   * - Untrimmed IF offset, 100 mismatch samples at 1.08 V, -40 and 125 C (mV)
     - at most 80
     - extracted
     - 200 values, worst 6.24 at typ temp=-40 vdd=1.08 sample 13
   * - TIA transimpedance against nominal, 100 mismatch samples at 1.08 V, -40 and 125 C (dB)
     - at most 1.5
     - extracted
     - 200 values, worst 0.436 at typ temp=125 vdd=1.08 sample 73
   * - READY after settle on mismatch samples, at the corner of the slowest settling (own row) (ns)
     - at least 0 at slow_hot
     - schematic
     - 1 values, worst 1.12e+03 at slow_hot sample 2
   * - Wake-up on mismatch samples, at the corner of the slowest settling (own row) (ns)
     - at most 300 at slow_hot
     - schematic
     - 1 values, worst 1.31e+03 at slow_hot sample 2
   * - TIA output offset (tp less tn), RF and LO quiet, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) (mV)
     - at most 40
     - extracted
     - 200 values, worst 12.1 at typ temp=125 vdd=1.08 sample 69
   * - Largest quad device DC current, RF and LO quiet, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) (uA)
     - at most 20
     - extracted
     - 200 values, worst 20.2 at typ temp=-40 vdd=1.08 sample 91
   * - Narrowest cm_ok window of the settle detector, a - b swept both ways at 0.32 and 0.45 V common mode, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) (mV)
     - at least 5
     - schematic
     - 200 values, worst 7.3 at typ temp=-40 vdd=1.08 sample 9
   * - Lowest a - b at which cm_ok switches, 100 mismatch samples at 1.08 V, -40 and 125 C, a quarter of the 10 mV window beyond its nominal -5 mV (own row) (mV)
     - at least -7.5
     - schematic
     - 200 values, worst -6.35 at typ temp=125 vdd=1.08 sample 62
   * - Highest a - b at which cm_ok switches, 100 mismatch samples at 1.08 V, -40 and 125 C, a quarter of the 10 mV window beyond its nominal +5 mV (own row) (mV)
     - at most 7.5
     - schematic
     - 200 values, worst 6.15 at typ temp=125 vdd=1.08 sample 30
   * - cm_ok high with the core held in its overlap state, as cm_ok over the supply, 100 mismatch samples at 1.08 V, -40 and 125 C (own row)
     - at least 0.9
     - schematic
     - 200 values, worst 1 at typ temp=125 vdd=1.08 sample 80
   * - cm_ok high with the core held in its overlap state, as cm_ok over the supply, 100 mismatch samples at slow_cold (own row)
     - at least 0.9 at slow_cold
     - schematic
     - 100 values, worst 1 at slow_cold sample 1

.. results end

Behavioural model
-----------------

The behavioural model (model/gosmix.va, module gosmix_va, pins rf, lo, pd, ready, ifp, ifn, vdd and vss) is an event-free Verilog-A description that OpenVAF compiles for ngspice. It carries the records that are too long for transistors: the IF flatness, a BPSK eye and the gain yield over mismatch.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation or element
     - Parameters
   * - RF port and tank
     - port resistance, band-pass resonator from the RF pin to the differential gate voltage
     - rin, rf_gain, rf_centre, rf_q
   * - LO port
     - port resistance, drain swing proportional to the LO pin voltage
     - rlo, lo_gain
   * - Quad
     - TIA drive = conversion x gate voltage x drain voltage
     - conversion
   * - TIA
     - complex pole pair and a real pole
     - tia_centre, tia_q, tia_pole_frequency
   * - IF amplifier and followers
     - gain, two coupling high-passes, two zero-pole pairs of the degeneration, two load poles
     - if_gain, if_highpass1, if_highpass2, if_zero1, if_pole1, if_zero2, if_pole2, if_pole3, if_pole4
   * - Distortion
     - signal + cubic x signal^3 at the followers
     - cubic
   * - Enable
     - product of two tanh steps, on once READY is high and PD is low
     - enable_width
   * - IF pins
     - output level and output resistance into the external loads
     - if_level, rout

The model bench fits every parameter at the corner from block simulations of the transistor netlist that the other benches use. An AC run of the RF input, loaded by the quad's gates, gives the port resistance and the tank. A 4 ns transient with the gates driven at eight RF tones around vg, and the LO through its port and balun, gives the drain swing, the LO port resistance and the quad and TIA's transimpedance from 0.5 to 4 GHz, to which the TIA's poles are fitted. An AC run from the TIA outputs into the pin loads gives the IF chain's response and output resistance, and a two-tone transient of the IF chain at the TIA output level of the IIP3 bench's tones gives the cubic term. The third-order products of the quad and TIA alone were about 20 dB below those at the pins in an exploratory run at typical, so the cubic term sits in the IF chain. A fit whose error exceeds 0.3 dB, or a block run whose operating point falls back to a transient one, fails the bench. The model then runs in the conversion bench's conditions and is measured with the conversion bench's code, and the transistor conversion bench runs in the same command. model.cg_err_db is the difference of the two conversion gains. The model decks use the transistor decks' solver settings (gear, reltol 1e-4, 0.5 ps largest step in the signal runs), so both carry the same discretisation error.

The model's figures in the characteristics table (model.cg_err_db and model.cg_db) come from that fit at each corner. In the sign-off run named there the model agreed with the transistors within 0.26 dB at every corner, and a model bench run takes about 5.5 CPU-minutes, most of it in the transistor conversion bench. The model's IIP3 holds only the IF chain's distortion and differed from the transistors' by -0.4 to +2.5 dB over the corners in runs of commit 47bccaa (fast_hot largest), so IIP3 is judged on transistors alone.

Three records run on the model outside CI. Each names its commit in its own document.

.. list-table::
   :header-rows: 1

   * - Record
     - Make target
     - Result (model)
   * - IF flatness, 50 MHz to 2 GHz at every corner (document IF flatness of the model, commit 150f41c)
     - ``make flatness``
     - gain at 500 MHz from 5.43 dB (fast_cold) to 9.37 dB (typ), peaking above the 100 MHz gain from 1.75 dB (slow corners) to 6.29 dB (fast_cold, near 1.45 GHz)
   * - BPSK eye, 500 Mbaud PRBS7 on a carrier 1 GHz above the LO, -30 dBm, demodulated at the pins (document BPSK eye on the model, commit e7befb3, whose circuits and benches are those of 150f41c)
     - ``make eye``
     - eye opening 0.921 of the level distance at typical, sampled 438 ps into the symbol
   * - Gain yield, 100 mismatch samples at 1.08 V, -40 and 125 C, each fitted from its own block runs (document Conversion-gain yield of the model, commit ccdc2f8)
     - ``make yield``
     - 200 of 200 samples at or above +3 dB, least 4.22 dB (-40 C, sample 76)

.. image:: eye.png

.. image:: yield.png

Drawn core
----------

gosmix_quadtia measures 367 by 174 um (63,750 um2) and carries 1,926 fF of extracted wiring capacitance. It passes the kit's KLayout DRC and LVS in its own configuration, where its transimpedance at 500 MHz is at least 385 Ohm at every corner. layout/README.md gives the floorplan and the matching.

.. image:: layout.png

Corner crossings
----------------

The shortest benches also ran at the crossings of process, passives, supply and temperature beyond the five corners. The document Corner crossings holds the figures and the run that made them.

Plots
-----

.. image:: if_response.png

.. image:: wake.png

The two plots above are written by doc/plots.py from the run folders of the sign-off run named in their titles.
