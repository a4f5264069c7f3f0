Design review
=============

The plan was reviewed twice by reading and hand calculation before transistors were drawn. The table keeps each finding with the case that fails, its severity, the fix built into the first circuit (or the reason for none), and the run that covers it. The last column says whether that run meets its limit in the sign-off run named in the README. Numbers 1 to 16 come from the first review and R1 to R5 from the second.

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
     - yes
   * - 5
     - Followers that stay on while clamped fight the clamp and leave the pins hundreds of mV off.
     - serious
     - Follower drain header and sinks switched by clamp_en.
     - wake.pd_cm_shift_mv, wake.pd_idd_ua at fast_hot
     - no at fast_hot, from leakage
   * - 6
     - A 20 mV handover step at clamp release breaks the 2% supply-current window.
     - serious
     - The active pin common mode is servoed to vifcm through a replica follower, and the clamp holds the same vifcm (see R2).
     - wake.ready_margin_ns at every corner, stab.ifcm_pm_deg
     - phase margin yes; READY margin only at typical and fast_hot
   * - 7
     - Settled values taken inside a 600 ns run read a 2.6% error as 0.9%.
     - serious
     - Runs last 3.5 us after release, settled values are the last 100 ns means. The settle measurement is tested on a known exponential tail and on a run cut short.
     - the wake and startup benches, the measurement tests
     - yes
   * - 8
     - After a supply ramp the coupling capacitors are empty and a fixed READY delay rises with milliamps still flowing.
     - serious
     - Class-AB clamp with a cm_ok flag. The sequencer waits for the synchronised cm_ok.
     - startup.ready_margin_ns at every corner
     - yes at typical only; the slow_cold run stops at the cm_ok edge
   * - 9
     - A floor on the start-up current passes with a stage stuck at zero.
     - serious
     - startup.idd_dev_pct compares the settled current with an active reference core in the same deck.
     - startup.idd_dev_pct at every corner
     - yes where the run completes (0.07 to 0.09%), no figure at slow_cold
   * - 10
     - A PD pulse shorter than the flops' reset width clears bias_en but leaves READY high.
     - moderate
     - PD also forces the outputs through gates, the clock gate is open in every state but the last, and READY is registered from bias_en, clamp_en and the count.
     - sequencer self-checking bench (not built yet)
     - pending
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
     - no, about 45 minutes on 8 cores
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
     - yes at typical; the nominal margin misses at slow_cold, slow_hot and fast_cold
   * - R3
     - With PD low through the supply ramp the flops power up in any state.
     - serious
     - A power-on reset in the bias cell acts with PD on the sequencer's reset and output gates.
     - coldpd.ready_margin_ns and coldpd.idd_dev_pct at typical (own rows)
     - yes
   * - R4
     - After a short power-down, cm_ok holds READY back for about 0.8 us.
     - moderate
     - cm_ok senses only the common-mode clamp current, threshold 0.15 mA for both pins.
     - rewake.ready_ns and rewake.ready_margin_ns at typical (own rows)
     - yes
   * - R5
     - No planned run has the quad and the TIA extracted together.
     - moderate
     - A drawn parent cell that joins the quad and the TIA gets its own configuration of kind analog, holding conv and ifbw on its extracted netlist. Not built yet: no layout exists.
     - pending
     - pending
