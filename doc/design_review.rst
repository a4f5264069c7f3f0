Design review
=============

The plan was reviewed twice by reading and hand calculation before transistors were drawn. The table keeps each finding with the case that fails, its severity, the fix built into the first circuit (or the reason for none), and the run that covers it. The last column says whether that run meets its limit in the sign-off run named in the README. Numbers 1 to 16 come from the first review, R1 to R5 from the review of the first circuit, 17 to 23 from the review of the revised plan, 24 and 25 from runs of the revised circuit that break the plan's budgets, 26 to 30 from the review of the second circuit, 31 from runs of the third circuit over mismatch, and 32 from its runs at the corner crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Met now
   * - 1
     - A wide quad with a 1 kOhm feedback resistor puts the chain near +25 dB, so two -25 dBm tones overload the followers.
     - serious
     - Narrow quad (4 um, Ron near 400 Ohm) with Rf at 1.7 Ron. Conversion gain is held near +4 to +10 dB over corners.
     - conv.cg_db, iip3.iip3_dbm at every corner
     - yes
   * - 2
     - A TIA noise gain near 30 cannot be closed at 2 GHz, so most of the IF current stays in the quad at slow and cold.
     - serious
     - Noise gain near 4 from the resizing. The loop gain at 500 MHz reaches 8 to 14 dB, short of the 20 dB aimed at.
     - stab.tia_dm_pm_deg, stab.tia_dm_lg500_db (own row), mismatch.zt_dev_db
     - loop gain no
   * - 3
     - TIA outputs held at vcm leave a pMOS stage with no gain at slow and cold.
     - serious
     - Outputs at vcm plus a replica offset of about 0.2 V. nMOS sinks set by the same replica take the feedback resistors' DC current (see R1). The stage-1 loads return to vcm, so the stage-1 output follows vcm and stage 2 stays saturated at fast and hot.
     - conv and iip3 at slow_cold and fast_hot, mismatch rows
     - yes
   * - 4
     - DC-coupled IF stages do not fit 1.08 V at -40 C.
     - serious
     - MIM and rhigh coupling into both IF pairs and into the follower gates.
     - iip3.iip3_dbm, iip3.lin_margin_mv
     - IIP3 yes, two-tone linear margin no at slow_cold
   * - 5
     - Followers that stay on while clamped fight the clamp and leave the pins hundreds of mV off.
     - serious
     - Follower drain header and sinks switched by clamp_en.
     - wake.pd_cm_shift_mv, wake.pd_idd_ua at fast_hot
     - yes, 9.58 uA and 1.6 mV at fast_hot
   * - 6
     - A 20 mV handover step at clamp release breaks the 2% supply-current window.
     - serious
     - The active pin common mode is servoed to vifcm through a replica follower, and the clamp holds the same vifcm (see R2).
     - wake.ready_margin_ns at every corner, stab.ifcm_pm_deg
     - phase margin yes; READY margin no at slow_hot and slow_cold (see signoff/pending)
   * - 7
     - Settled values taken inside a 600 ns run read a 2.6% error as 0.9%.
     - serious
     - The settled values are those of a reference run of the core held active at the same corner and mismatch sample (means over its last 100 ns), so a run ends 0.5 us after READY instead of lasting 3.5 us. The settle measurement is tested on a known exponential tail, on references off the tail's end value and on a run cut short.
     - the wake and startup benches, the measurement tests
     - yes
   * - 8
     - After a supply ramp the coupling capacitors are empty and a fixed READY delay rises with milliamps still flowing.
     - serious
     - Class-AB clamp with a cm_ok flag. The sequencer waits for the synchronised cm_ok.
     - startup.ready_margin_ns at every corner
     - no: after a cold start the clamp charges the loads at about 1.5 mA and READY comes too late for the bounded run
   * - 9
     - A floor on the start-up current passes with a stage stuck at zero.
     - serious
     - startup.idd_dev_pct compares the settled current with an active reference core in the same deck.
     - startup.idd_dev_pct at every corner
     - no figure at any corner, for the same reason
   * - 10
     - A PD pulse shorter than the flops' reset width clears bias_en but leaves READY high.
     - moderate
     - PD also forces the outputs through gates, the clock gate is open in every state but the last, and READY is registered from bias_en, clamp_en and the count.
     - seqsim.failures, with PD pulses of 0.03 to 9.2 ns at six points of the clock cycle in every state (the RTL bench has no gate delays, so the gates at the outputs carry pulses shorter than the reset width), and the planted fault that frees the settle counter
     - yes
   * - 11
     - The transimpedance row against a mismatch-free value at the same temperature does not see the rsil temperature coefficient.
     - moderate
     - No change. The nominal is the mismatch-free run at the same corner, supply and temperature. The drift is held by the conversion-gain row at every corner.
     - mismatch.zt_dev_db
     - yes
   * - 12
     - The quad's rectified LO current flows into vcm, which only sources.
     - moderate
     - The vcm buffer sinks and sources 1 mA. conv reports vcm with the LO on.
     - conv.vcm_lo_v
     - yes
   * - 13
     - The linear-region margin was read at -30 dBm only.
     - moderate
     - lin_margin_mv is also read from the two-tone run. The LO shunt holds the drains near 0.15 V a side.
     - iip3.lin_margin_mv (own row)
     - no at slow_cold
   * - 14
     - IF gain drifts about 5 dB over corners.
     - moderate
     - IF amplifier and followers biased from a constant-gm loop against rppd.
     - conv.cg_db at every corner
     - yes
   * - 15
     - The kit's bondpad model holds no element.
     - moderate
     - Every bench puts 150 fF on rf, lo, ifp and ifn.
     - every bench deck
     - yes
   * - 16
     - The plan's own CPU budget exceeds 30 minutes.
     - moderate
     - The wake-type benches use a relaxed tolerance and the design's own wake-type rows run at the typical corner only. A start-up run still takes 35 to 40 CPU-minutes with the sequencer as transistors, past signoff's default 30-minute run limit.
     - CI wall time
     - no, see signoff/pending (ci_time)
   * - R1
     - pMOS feed sources add to the feedback resistors' DC current, so the quad carries about 1.1 mA a side.
     - serious
     - nMOS sinks from sp and sn, ratioed to the offset sink of the CM sense and held at the same drain voltage (vcm), so their ratio holds even in the linear region at slow and cold.
     - stab.quad_idc_ua (own row) at every corner
     - yes
   * - R2
     - The IF servo is open loop while clamped, so mismatch sets the release step.
     - serious
     - The servo always closes around a 1/20 replica follower that is biased in power-up too. The main followers copy its gate bias.
     - stab.ifcm_pm_deg, wake.ready_margin_ns on 4 mismatch samples at typical (own row)
     - replaced by finding 17: the servo and its replica follower gave way to the IF common-mode loop
   * - R3
     - With PD low through the supply ramp the flops power up in any state.
     - serious
     - A power-on reset (now its own cell, gosmix_por) acts with PD on the sequencer's reset and output gates.
     - coldpd.ready_margin_ns and coldpd.idd_dev_pct at typical (own rows)
     - no: the reset holds, but READY after the ramp waits for the clamp to charge the empty loads, as in finding 8
   * - R4
     - After a short power-down, cm_ok holds READY back for about 0.8 us.
     - moderate
     - cm_ok senses only the common-mode clamp current, now within plus and minus 80 uA.
     - rewake.ready_ns and rewake.ready_margin_ns at typical (own rows)
     - yes
   * - R5
     - No planned run has the quad and the TIA extracted together.
     - moderate
     - gosmix_quadtia is drawn and has its own configuration of kind analog, and every signal bench of gosmix.toml runs its extraction.
     - signoff/gosmix_quadtia.toml, conv, ifbw, iip3, stab, noise and mismatch on the extraction
     - yes
   * - 17
     - At ss, 1.08 V, 125 C the follower gates start from their power-down level at clamp release and take about 14 ns to conduct while the sinks already draw 4 to 5 mA, which leaves a step near 10 mV on the pins.
     - serious
     - One IF common-mode loop (gosmix_ifcm) senses the pins and drives a 1/6 replica follower and sink while clamped, so the follower bias net already sits at its active level at release. A precharge window after bias_en (48 to 135 ns over the corners) sets the net from a replica diode, and the sink feet ramp in with the loop closed. The followers grew to 180 um so that the loop keeps its headroom at 1.08 V and 125 C.
     - wake.handover_mv (own row, at most 4 mV) and wake.ready_margin_ns at every corner, the handover on mismatch samples at slow_hot
     - step yes (under 2 mV at every corner); READY margin no at slow_hot and slow_cold, where the clamp still carries up to 0.1 mA from the precharge replica's error when cm_ok rises and the followers take six times it at release
   * - 18
     - The 2% window was spent twice, once on the handover step and once on the cm_ok threshold, so READY rises about 0.22 mA short of settled at slow_cold.
     - serious
     - One budget for the 2% window: cm_ok is sensed as the drop across the clamp's header replica against plus and minus 80 uA, the handover step is measured as its own row, and the loop's input pair runs at 1 uA from iref in every state so that its error does not move with bias_en.
     - startup.ready_margin_ns, wake.ready_margin_ns and wake.ready_ns at every corner
     - no: READY margin -49.9 ns at slow_hot and -36.8 ns at slow_cold, wake-up 305.5 ns at fast_hot, no start-up figure; READY margin +71 to +73 ns at typ and the fast corners
   * - 19
     - Stacked switches counted by device, not by width, so the power-down current nears 14 uA at fast_hot.
     - serious
     - Each switch was sized from a leakage run at fast_hot: long pMOS supply headers for the TIA and IF amplifier, sink feet as wide as the sinks, a 1.5 uA hold, a 4 MOhm vifcm divider. 9.64 uA at fast_hot by block in the datasheet, 2.64 uA of it the sequencer.
     - wake.pd_idd_ua and wake.pd_cm_shift_mv at fast_hot, conv at slow_cold, the leakage table in the datasheet
     - yes, 9.58 uA and 1.6 mV at fast_hot
   * - 20
     - The drawn core could not be judged: removing the quad and TIA from the cell list stops the benches, the joined layout has no loop-break port, and LVS refuses wire loads in the leaf schematics.
     - serious
     - gosmix_quadtia keeps tp, tn, fbp, fbn, cmo and cmi as ports, joined in gosmix_core and opened by the stab bench. Every bench instantiates it, the leaf cells stay listed as its subcells, their wire loads were removed because the extraction replaces them, and the benches find the quad's devices by their nets because extraction renames them.
     - signoff/gosmix_quadtia.toml (DRC, LVS, extraction, its own row), stab rows on the extraction
     - yes, DRC, LVS and the row pass; stab rows met on the extraction
   * - 21
     - The IF common-mode loop in power-down has a clamp that carries only leakage, which can leave 15 to 32 degrees of phase margin.
     - moderate
     - The loop's stability is a row in each state: active (Tian probe at the follower bias input), power-down and clamped (probe at the pin sense, in copies of the chain held in each state).
     - stabcm.ifcm_pd_pm_deg and stabcm.ifcm_clamp_pm_deg (own rows), stab.ifcm_pm_deg
     - yes, 84 to 90 degrees in power-down, 55 to 70 clamped and 46 to 65 active
   * - 22
     - Dropping the reference core's loads does not shorten the start-up run, and five corners plus the PD-low case cost about 230 CPU-minutes.
     - moderate
     - The start-up bench is a command that runs the reference core alone for 400 ns and then the macro alone, in the same run folder and corner. Every whole-macro bench now takes its settled supply current and common mode from that reference run and ends 0.5 us after READY, and runs the core's schematic, because nine tenths of its cost is the sequencer under the clock (about 0.2 CPU-seconds per simulated nanosecond).
     - CI wall time, CPU time of each whole-macro run
     - yes for the wake-up runs (4.5 CPU-minutes at typical) and CI (33 minutes); the start-up runs still stop without READY, 3 us after release
   * - 23
     - Two gain remedies moved the worst corner instead of lifting it (an IF gain that tracks rsil, a halved RF tank Q).
     - moderate
     - Measured before any change: at fast_cold the MIM corner was worth 2.4 dB and rsil 1.2 dB, and the bandwidth at slow_hot was set by the TIA's Rf Cf pole, not by the tank. The tank was recentred (for the extraction's gate capacitance too) and capacitors across the IF pairs' degeneration restore the band edge.
     - conv.cg_db and ifbw.bw_ghz at every corner and at the crossings (Corner crossings)
     - yes on the five corners (5.7 to 9.4 dB, 1.15 GHz at slow_hot); no at one crossing (1.98 dB at ss, -40 C with bcs passives)
   * - 24
     - The handover budget takes the followers' current at release as 0.71 I_th, from the pin error that cm_ok leaves. At release the followers take the clamp's gate bias, so they carry about five times the clamp current at that moment (measured at slow_hot, fast_hot and slow_cold), and at slow_hot -112 uA of clamp current became -563 uA in the followers. cm_ok's window also spans about -180 to +15 uA of clamp current at slow_hot instead of plus and minus 80 uA.
     - serious
     - None yet. Five times the clamp current must stay inside the 2% window (0.19 mA at slow_cold), so the clamp must be released within about 35 uA of zero, which the clamped loop at the slow corners does not reach inside the wake-up time. A trim loop that drives the clamp current to zero was tried in eleven variants (Design failures).
     - wake.ready_margin_ns at every corner, handover_mismatch (own row)
     - no at slow_hot and slow_cold
   * - 25
     - After a supply ramp the plan lets the first READY wait several microseconds for cm_ok. With the pins held at their level from release, the 50 Ohm loads still charge 2 x 10 nF with 0.5 us, so the charge current falls below 80 uA only 2.6 us after release, and a start-up run lasts at least 4.5 us, which costs 17 to 25 CPU-minutes with the sequencer as transistors.
     - moderate
     - The power-on delay went from 2 us to 0.6 us. Three boosts for the clamp's charge were run, and none was kept (Design failures). The start-up bench stops 1.5 us after release to hold CI's time, so its rows have no figure in CI.
     - startup and coldpd rows
     - no (met at typ in a bench run with a 5 us stop and a boost)
   * - 26
     - The clamp hands over the follower bias, not the pin level. At slow_hot the clamp still carried -0.11 mA when cm_ok rose, and at release the 180 um followers, switched on at the bias the 30 um clamp follower needed, took about six times that current: the pins dipped 13 mV and READY came 50 ns before the supply current settled.
     - serious
     - The followers now turn on beside the clamp (buf_en, 8 cycles after bias_en), the loop settles through them during an overlap of at least 12 cycles, and the clamp follower runs whenever the bias is on, so the release only opens the pin switches. The overlap, the no-clamp order and a replica servo were compared in short wake runs first (Design failures). The follower bias net at release and the supply current at READY are rows of the design's own.
     - wake.ready_ns and wake.ready_margin_ns at every corner, handover_bias and handover_supply (own rows), handover_mismatch and wake_time_mismatch (own rows)
     - partly. Where the wake runs of the sign-off run finished, the follower bias net at release (0.07 to 0.28 mV) and the supply current at READY (0.05 to 0.08 mA) met their rows, because READY waits for the slow settle detector (row 27). With an ideal stand-in for the detector (signoff sim runs of 157ec56) READY came at 265.6 to 266.4 ns, while both missed their rows at most corners
   * - 27
     - cm_ok's window (about -180 to +15 uA of clamp current at slow_hot) was as narrow as the mismatch spread of its edges (0.15 to 0.2 mA each), its thresholds sat at unmatched drain voltages, and the sequencer acted on one synchronised sample. Twelve wake samples at slow_hot put READY 256 to 686 ns after release.
     - serious
     - The detector is a cell of its own (gosmix_cmdet), a window comparator on the drop of a 100 Ohm resistor that carries the clamp current, with each edge set by a level shift of a mirrored current through rppd and taken at matched drain voltages. Its window over 100 mismatch samples at 1.08 V, -40 and 125 C is a row of the design's own, and the sequencer releases the clamp only after three consecutive high samples.
     - cmdet rows (own rows, 100 samples), seqsim cases with a chattering cm_ok, handover_mismatch and wake_time_mismatch (own rows)
     - the window: yes on 100 samples at 1.08 V, -40 and 125 C (edges within -6.35 and +6.15 mV). The detector's response (50 to 330 ns) and enable time (0.7 to 1.3 us) are too slow for a 300 ns wake-up, so READY waits for it
   * - 28
     - The power-on reset was an RC that trails a slow supply ramp by millivolts and never asserts, so with PD low the flops could come up in any state and raise READY within 8 cycles.
     - serious
     - gosmix_por is a level detector with hysteresis (a divider against a reference stack, a comparator, an RC as its least pulse width), released near 0.9 V, under 1 uA. The sequencer's bench has a power-on case with PD low.
     - por rows (own rows) at every corner, seqsim's power-on case
     - yes at the five corners (release 0.86 to 0.97 V, at most 0.3 uA); not at six of the ten crossings at 1.08 V beyond the five corners (row 32)
   * - 29
     - The start-up rows had no figure: each run stopped 1.5 us after release while the loads needed about 2.6 us to charge, and solver stops at nodes pd and iref went untraced.
     - serious
     - After a power-on reset the sequencer waits 250 cycles from buf_en, during which the followers charge the loads, and the start-up runs last until READY plus 0.5 us. CI may take 75 minutes, and each bench's time limit is set to 30 minutes. The whole-macro decks use KLU, and the wake decks gear with reltol 1e-4 (Design failures).
     - startup.ready_margin_ns and startup.idd_dev_pct at every corner, coldpd rows
     - no: every start-up and cold-start run stopped with 'timestep too small' in the sign-off run, at nodes clk, pd and iref near clock edges (Design failures)
   * - 30
     - The settled values came from a core without the sequencer, checked once at typical on an older commit.
     - moderate
     - The reference runs a sequencer beside the core into its final state. A long wake and a long start-up run at every corner (make settled) compare the reference with the last 100 ns of runs that end 3.5 us after READY.
     - the datasheet's record of the long runs
     - not yet: the make target is built, and its runs did not finish within this work
   * - 31
     - cm_ok stayed low in the overlap state on 21 of 100 slow_cold samples: its window, mirrored from the buffer bias, shrank.
     - serious
     - Window mirrored from the reference diode, clamp sink resized to centre the settled current.
     - overlap rows (own rows)
     - yes
   * - 32
     - At 1.08 V the reset fails where the resistor corner crosses the device corner (no release with slow devices and bcs passives).
     - serious
     - Reference from a quarter of a substrate pnp's base-emitter voltage plus a 50 to 1 pair offset, with a loop start-up. Mismatch and overlap benches retry a failed operating point.
     - por rows, twelve crossings
     - yes
