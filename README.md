# gosmix

gosmix is a 28 GHz receive downconverter hard macro on IHP SG13G2. A single-ended RF and LO port each feed a lumped centre-tapped balun. A double-balanced quad of sg13_lv nMOS, biased in the linear region at VDS = 0, works as four variable resistors with the LO on the drains and the RF on the gates. The quad's IF current flows into a two-stage pMOS-input transimpedance amplifier, followed by a two-pair IF amplifier and 50 Ohm source followers. The quad and the TIA are drawn together as one core, gosmix_quadtia. An IF common-mode loop senses the pins and holds them at one level in power-down, while clamped and in operation. A bias distributor with power-down headers, a power-on reset and a small synchronous sequencer bring the macro out of power-down and raise READY once the bias and the IF common mode have settled.

```
            vg (rf centre tap)
  rf --[balun, tap]--rfp,rfn--+
                     +-------[quad]--sp,sn--[tia]-------+
  lo --[balun, full]-|lop,lon-+   gosmix_quadtia (drawn)|--tp,tn--||--[if amp]--||--[followers]--ifp,ifn
            vcm (lo centre tap)                                                        |
  ifp, ifn --[ifcm]-- clamp while clamp_en, follower bias, [ifpre] precharge window   |
  clamp sense --[cmdet]-- cm_ok                                                        |
  iref --[bias]-- vg, vcm, vifcm, bias currents, supply headers      [por]-- por
  clk, pd, por, cm_ok --[seq]-- bias_en, buf_en, clamp_en, ready
```

## Quick start

The chip machine image carries the IHP kit under `$PDK_ROOT`, ngspice, OpenVAF, xschem, Magic, KLayout, netgen, Yosys, Icarus Verilog and the OpenROAD flow scripts (`$FLOW_HOME`, by default /opt/orfs/flow). The main job, the conversion bench at the typical corner on the drawn core:

    python3 -m pip install numpy pytest && make all && signoff sim signoff/gosmix.toml conv --corner typ

The tests, which `.ci/run` calls after building:

    make test

`.ci/run` builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make crossings` runs the shortest benches at the corner crossings outside CI and writes the document Corner crossings. Three more targets run outside CI on the Verilog-A model, fitted by the model bench: `make flatness` (gain against IF at every corner), `make eye` (a BPSK eye at typical) and `make yield` (conversion gain over the 100 mismatch samples at 1.08 V, -40 and 125 C). Each writes its record into doc/ with the commit it ran on. `make settled` runs a wake-up and a start-up at every corner until 3.5 us after READY and compares their last 100 ns with the reference core that the whole-macro benches take their settled values from (doc/settled.rst, with its commit). bench/long.toml also holds pdblocks, the power-down current by block.

## Sign-off

The project needs the `signoff` command of the machine image. It judges the benches, the corners and the limits of the specification, and its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which lists the rows not yet met and the parts of the specification not yet built.

There are three configurations. signoff/gosmix_quadtia.toml (kind analog) holds the drawn core alone: DRC in the kit's KLayout deck, LVS, capacitance extraction and its transimpedance row. signoff/gosmix.toml (kind models) holds every row of the specification. Because gosmix_quadtia has its layout key there, every bench that carries a signal through the quad and the TIA (conv, iip3, ifbw, stab, stabcm, noise and mismatch) simulates the extracted core with the rest as schematic, although signoff's table labels those figures schematic. The whole-macro transients (wake, rewake, startup and coldpd) hold the sequencer as transistors under the 100 MHz clock. They run the core's schematic, through bench/macro.py with gosmix_quadtia left out of their cell list, with KLU, and each bench's time limit is 30 minutes. The power-on reset (por) and the settle detector (cmdet) have benches of their own, the detector's over 100 mismatch samples. The overlap bench holds the core with the bias, the followers and the clamp on and checks cm_ok at its operating point over 100 mismatch samples at 1.08 V, -40 and 125 C and at slow_cold, and startup_mismatch runs one whole-macro cold start on mismatch sample 44 of slow_cold. The model bench fits the Verilog-A model from block simulations at each corner and compares its conversion gain with the transistors'. The sequencer's logic is judged by seqsim (its self-checking testbench in Icarus) and seqflow (the stock OpenROAD flow and timing of the routed block), which run once, without corners. The datasheet describes each. signoff/gosmix_crossings.toml (kind models) runs the power-on reset's bench at the twelve crossings of tt, ss and ff devices with wcs and bcs passives at 1.08 V, -40 and 125 C, and one whole-macro start-up with slow devices and bcs passives at 1.08 V and -40 C.

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 094c499 (54 minutes on 8 cores, with an empty HOME). The Source column says where each figure comes from: extracted (the drawn quad and TIA extracted, the rest schematic), schematic (the whole-macro transients), model (the fitted Verilog-A model), RTL or routed (the sequencer). Rows marked own row are the design's own. An empty cell is a corner where the row is not run or where the run gave no value. In that run the whole-macro reference stopped with 'timestep too small' at typ, so the wake, rewake, start-up and cold power-down benches gave no value there, the wake run stopped at slow_cold, the reference of the first mismatch sample of slow_hot stopped, and the start-up runs stopped at every corner but slow_hot, the one on mismatch sample 44 of slow_cold included (Design failures). Where a bench stopped at some corners, signoff lists no value for its rows, and their other cells are the figures the bench printed in the runs that finished. The wake-up misses 300 ns at every corner with a figure, because READY waits for the settle detector. The rows that miss their limit stand in `signoff/pending` with their reasons. The five sign-off corners are typ (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss, 1.08 V, -40 and 125 C, wcs passives) and fast_hot and fast_cold (ff, 1.32 V, 125 and -40 C, bcs passives). The IF bandwidth is the frequency at which the gain falls 3 dB under its value at 100 MHz, with RF tones swept against the fixed LO through the RF balun. Where the bandwidth bench finds no -3 dB point inside its sweep, its figure is the sweep's end (3.0 GHz), flagged by bw_limited.

<!-- results begin -->
<!-- Generated by doc/results.py from the sign-off run of .ci/run on a clean clone of commit 094c499. -->

| Figure | Limit | Source | typ | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| Downconversion with positive gain, whole analog chain, typical (dB) | at least 0 at typ | extracted | 9.49 |  |  |  |  |
| Downconversion with positive gain, whole analog chain, every corner (dB) | at least 0 | extracted | 9.49 | 6.79 | 9.1 | 5.84 | 5.5 |
| Conversion gain, RF -30 dBm at 28.5 GHz, LO 0 dBm at 28 GHz, IF 500 MHz (dB) | at least 3 | extracted | 9.49 | 6.79 | 9.1 | 5.84 | 5.5 |
| IF bandwidth (-3 dB), small signal, driven through the quad (GHz) | at least 1 | extracted | 1.87 | 1.42 | 1.1 | 2.12 | 2.78 |
| IIP3 from two -25 dBm tones at 28.5 and 28.6 GHz, IM3 at 400 and 700 MHz (dBm) | at least -10 | extracted | -7.43 | -8.3 | -6.39 | -6.02 | -4.26 |
| Wake-up, PD release to READY, RF and LO quiescent (ns) | at most 300 | schematic |  |  | 1.32e+03 | 1.15e+03 | 936 |
| READY rise less the time supply current (2%) and IF common mode (10 mV) settle (ns) | at least 0 | schematic |  |  | 1.13e+03 | 1.01e+03 | 794 |
| Power-down supply current, bench reference excluded (uA) | at most 10 | schematic |  |  | 4.28 | 9.71 | 5.02 |
| IF common mode in power-down against its active value (mV) | at most 50 | schematic |  |  | 1.37 | 1.65 | 0.525 |
| Active power from the supply, LO drive excluded, typical (mW) | at most 30 at typ | extracted | 17.2 |  |  |  |  |
| TIA differential loop phase margin (deg) | at least 45 | extracted | 62.1 | 57.5 | 74.9 | 93.4 | 53 |
| TIA common-mode feedback loop phase margin (deg) | at least 45 | extracted | 62.6 | 82.9 | 83.6 | 65.8 | 62.9 |
| IF common-mode servo loop phase margin (deg) | at least 45 | extracted | 62.6 | 53.4 | 67.6 | 70.2 | 59.7 |
| After a supply ramp and PD release, READY rises only after supply current and IF common mode settle (ns) | at least 0 | schematic |  |  | 547 |  |  |
| Settled supply current after a supply ramp and PD release against an active reference core, so no loop is stuck (%) | at most 2 | schematic |  |  | 0.19 |  |  |
| Verilog-A model against transistors on conversion gain, parameters from block simulations at the same corner (dB) | at most 1 | model | 0.116 | 0.196 | 0.152 | 0.254 | 0.0838 |
| Sequencer self-checking bench failures | at most 0 at typ | RTL | 0 |  |  |  |  |
| Unknown outputs after reset in Icarus | at most 0 at typ | RTL | 0 |  |  |  |  |
| Worst setup slack, slow and fast corners with 5% derate (ns) | at least 0 at typ | routed | 7.86 |  |  |  |  |
| Worst hold slack, slow and fast corners with 5% derate (ns) | at least 0 at typ | routed | 0.111 |  |  |  |  |
| Routing and DRC violations of the routed sequencer | at most 0 at typ | routed | 0 |  |  |  |  |
| SSB noise figure, an estimate from .noise (dB) | at most 25 (stretch) | extracted | 21.4 | 21 | 24.7 | 25.5 | 22 |
| Conversion gain at typical (dB) | at least 6 at typ (stretch) | extracted | 9.49 |  |  |  |  |
| TIA differential loop gain at 500 MHz, at least 10 (own row) (dB) | at least 20 | extracted | 9.24 | 10 | 5.52 | 3.59 | 11.9 |
| Phase margin of the vcm buffer, broken at its inverting input (own row) (deg) | at least 45 | extracted | 84.5 | 79.9 | 85.9 | 85.9 | 85.7 |
| Largest loop-gain magnitude of the constant-gm loop, a positive-feedback loop that needs no crossover (own row) (dB) | at most -3 | extracted | -5.32 | -5.44 | -5.16 | -4.99 | -5.6 |
| IF common-mode loop phase margin in power-down, broken at its pin sense (own row) (deg) | at least 45 | extracted | 83.8 | 81.8 | 84.9 | 89.9 | 83.7 |
| IF common-mode loop phase margin while clamped with the bias on, broken at its pin sense (own row) (deg) | at least 45 | extracted | 51.2 | 48.8 | 42.6 | 51.8 | 59.7 |
| Largest quad device current with RF and LO quiet (own row) (uA) | at most 20 | extracted | 5.87 | 5.35 | 6.42 | 6.93 | 5.91 |
| Least vdss less abs(vds) of the quad devices, conversion bench (own row) (mV) | at least 0 | extracted | 49.6 | 11.2 | 58 | 110 | 67.1 |
| Least vdss less abs(vds) of the quad devices, two -25 dBm tones (own row) (mV) | at least 0 | extracted | 20.3 | -18.3 | 32.8 | 84.7 | 39.6 |
| Wake-up after a 300 ns power-down pulse that follows READY (own row) (ns) | at most 300 at typ | schematic |  |  |  |  |  |
| READY after a 300 ns power-down pulse rises only after supply current and IF common mode settle (own row) (ns) | at least 0 at typ | schematic |  |  |  |  |  |
| With PD low through the supply ramp, READY rises only after supply current and IF common mode settle (own row) (ns) | at least 0 at typ | schematic |  |  |  |  |  |
| With PD low through the supply ramp, settled supply current against an active reference core (own row) (%) | at most 2 at typ | schematic |  |  |  |  |  |
| Follower bias net over the clock period before the clamp releases, against its settled value (own row) (mV) | at most 2 | schematic |  |  | 0.28 | 0.0695 | 0.263 |
| Supply current over the clock period before READY, against its settled value (own row) (mA) | at most 0.1 | schematic |  |  | 0.0638 | 0.079 | 0.0504 |
| Conversion gain of the fitted model in the conversion bench's conditions (own row) (dB) | at least 3 | model | 9.37 | 6.59 | 8.95 | 6.09 | 5.41 |
| Reset held while the supply lies between 0.4 and 0.8 V on the 1 us, 100 us and 10 ms ramps and the slow fall, as por over the supply (own row) | at least 0.9 | schematic | 0.992 | 0.939 | 0.995 | 0.997 | 0.993 |
| Lowest supply at which por is released on the 100 us and 10 ms ramps (own row) (V) | at least 0.8 | schematic | 0.888 | 0.887 | 0.864 | 0.865 | 0.909 |
| Highest supply at which por is released on the 100 us and 10 ms ramps, below the lowest operating supply of 1.08 V (own row) (V) | at most 1 | schematic | 0.914 | 0.907 | 0.896 | 0.902 | 0.933 |
| Release level less the assert level on the slow fall, so a supply at 1.08 V never asserts por again (own row) (mV) | at least 20 | schematic | 33.9 | 34.2 | 33.1 | 30 | 34.1 |
| Reset length after a 1 us ramp passes the release level (own row) (ns) | at least 200 | schematic | 401 | 654 | 538 | 455 | 305 |
| Reset held over the second half of a 10 us dip of the supply to 0.5 V, as por over the supply (own row) | at least 0.9 | schematic | 1 | 1 | 1 | 1 | 1 |
| Reset length after the supply comes back from the dip and passes the release level (own row) (ns) | at least 200 and at most 5000 | schematic | 554 | 547 | 717 | 560 | 349 |
| Settled supply current of the power-on reset (own row) (uA) | at most 1 | schematic | 0.425 | 0.284 | 0.28 | 0.723 | 0.649 |
| Settle detector's supply current with en low and ib biased (own row) (nA) | at most 50 | schematic | 0.0628 | 0.00617 | 1.05 | 9.3 | 0.118 |
| Settle detector's supply current with en high, a - b at zero (own row) (uA) | at most 5 | schematic | 3.19 | 2.9 | 3.11 | 3.45 | 3.38 |
| After a supply ramp and PD release, READY rises only after supply current and IF common mode settle, on mismatch sample 44 of slow_cold (own row) (ns) | at least 0 at slow_cold | schematic |  |  |  |  |  |

| Figure | Limit | Source | Result |
|---|---|---|---|
| Untrimmed IF offset, 100 mismatch samples at 1.08 V, -40 and 125 C (mV) | at most 80 | extracted | 200 values, worst 6.24 at typ temp=-40 vdd=1.08 sample 13 |
| TIA transimpedance against nominal, 100 mismatch samples at 1.08 V, -40 and 125 C (dB) | at most 1.5 | extracted | 200 values, worst 0.436 at typ temp=125 vdd=1.08 sample 73 |
| READY after settle on mismatch samples, at the corner of the slowest settling (own row) (ns) | at least 0 at slow_hot | schematic | 1 values, worst 1.12e+03 at slow_hot sample 2 |
| Wake-up on mismatch samples, at the corner of the slowest settling (own row) (ns) | at most 300 at slow_hot | schematic | 1 values, worst 1.31e+03 at slow_hot sample 2 |
| TIA output offset (tp less tn), RF and LO quiet, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) (mV) | at most 40 | extracted | 200 values, worst 12.1 at typ temp=125 vdd=1.08 sample 69 |
| Largest quad device DC current, RF and LO quiet, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) (uA) | at most 20 | extracted | 200 values, worst 20.2 at typ temp=-40 vdd=1.08 sample 91 |
| Narrowest cm_ok window of the settle detector, a - b swept both ways at 0.32 and 0.45 V common mode, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) (mV) | at least 5 | schematic | 200 values, worst 7.3 at typ temp=-40 vdd=1.08 sample 9 |
| Lowest a - b at which cm_ok switches, 100 mismatch samples at 1.08 V, -40 and 125 C, a quarter of the 10 mV window beyond its nominal -5 mV (own row) (mV) | at least -7.5 | schematic | 200 values, worst -6.35 at typ temp=125 vdd=1.08 sample 62 |
| Highest a - b at which cm_ok switches, 100 mismatch samples at 1.08 V, -40 and 125 C, a quarter of the 10 mV window beyond its nominal +5 mV (own row) (mV) | at most 7.5 | schematic | 200 values, worst 6.15 at typ temp=125 vdd=1.08 sample 30 |
| cm_ok high with the core held in its overlap state, as cm_ok over the supply, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) | at least 0.9 | schematic | 200 values, worst 1 at typ temp=125 vdd=1.08 sample 80 |
| cm_ok high with the core held in its overlap state, as cm_ok over the supply, 100 mismatch samples at slow_cold (own row) | at least 0.9 at slow_cold | schematic | 100 values, worst 1 at slow_cold sample 1 |
<!-- results end -->

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | in | RF, single-ended 50 Ohm, 28.5 GHz |
| lo | in | LO, single-ended 50 Ohm, 28 GHz, 0 dBm |
| iref | in | bench reference current, 50 uA into the pin |
| clk | in | 100 MHz bench clock |
| pd | in | power-down, asserted high |
| ifp, ifn | out | differential IF, each AC-coupled off the macro into 50 Ohm |
| ready | out | high when the IF path has settled |
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics (gosmix_balun, gosmix_quad, gosmix_tia, gosmix_ifamp, gosmix_buf, gosmix_ifcm, gosmix_bias, gosmix_por) and xschemrc |
| spice | gosmix_quadtia.spice (the drawn core's schematic), gosmix_core.spice and gosmix.spice, the levels above the leaf cells |
| layout | the Magic Tcl script that draws gosmix_quadtia, and the step that adds EXTBlock to its rppd |
| rtl, flow | the sequencer in SystemVerilog, its self-checking testbench, its synthesis to sg13g2 cells and its OpenROAD flow |
| model | the Verilog-A model of the macro, which `make` compiles with OpenVAF into build/model |
| bench | ngspice decks, the measurement package, the command benches, the crossings runner and the model's records |
| signoff | the two configurations, the copy of the locked limits, and the pending list |
| tests | measurement tests, test cases, the planted faults |
| doc | datasheet, design review, failure notes, crossings, plots and their generators |

The leaf cells are net-label xschem schematics with the reason for each size beside the device. `make` netlists them into `build/xschem`, draws gosmix_quadtia into `build/layout` and synthesises the sequencer into `build/seq/gosmix_seq.spice`.
