# gosmix

gosmix is a 28 GHz receive downconverter hard macro on IHP SG13G2. A single-ended RF and LO port each feed a lumped centre-tapped balun. A double-balanced quad of sg13_lv nMOS, biased in the linear region at VDS = 0, works as four variable resistors with the LO on the drains and the RF on the gates. The quad's IF current flows into a two-stage pMOS-input transimpedance amplifier, followed by a two-pair IF amplifier and 50 Ohm source followers. The quad and the TIA are drawn together as one core, gosmix_quadtia. An IF common-mode loop senses the pins and holds them at one level in power-down, while clamped and in operation. A bias distributor with power-down headers, a power-on reset and a small synchronous sequencer bring the macro out of power-down and raise READY once the bias and the IF common mode have settled.

```
            vg (rf centre tap)
  rf --[balun, tap]--rfp,rfn--+
                     +-------[quad]--sp,sn--[tia]-------+
  lo --[balun, full]-|lop,lon-+   gosmix_quadtia (drawn)|--tp,tn--||--[if amp]--||--[followers]--ifp,ifn
            vcm (lo centre tap)                                                        |
  ifp, ifn --[ifcm]-- clamp while clamp_en, follower bias after it, cm_ok              |
  iref --[bias]-- vg, vcm, vifcm, bias currents, supply headers      [por]-- por
  clk, pd, por, cm_ok --[seq]-- bias_en, clamp_en, ready
```

## Quick start

The chip machine image carries the IHP kit under `$PDK_ROOT`, ngspice, OpenVAF, xschem, Magic, KLayout, netgen, Yosys, Icarus Verilog and the OpenROAD flow scripts (`$FLOW_HOME`, by default /opt/orfs/flow). The main job, the conversion bench at the typical corner on the drawn core:

    python3 -m pip install numpy pytest && make all && signoff sim signoff/gosmix.toml conv --corner typ

The tests, which `.ci/run` calls after building:

    make test

`.ci/run` builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make crossings` runs the shortest benches at the corner crossings outside CI and writes the document Corner crossings. Three more targets run outside CI on the Verilog-A model, fitted by the model bench: `make flatness` (gain against IF at every corner), `make eye` (a BPSK eye at typical) and `make yield` (conversion gain over the 100 mismatch samples at 1.08 V, -40 and 125 C). Each writes its record into doc/ with the commit it ran on.

## Sign-off

The project needs the `signoff` command of the machine image. It judges the benches, the corners and the limits of the specification, and its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which lists the rows not yet met and the parts of the specification not yet built.

There are two configurations. signoff/gosmix_quadtia.toml (kind analog) holds the drawn core alone: DRC in the kit's KLayout deck, LVS, capacitance extraction and its transimpedance row. signoff/gosmix.toml (kind models) holds every row of the specification. Because gosmix_quadtia has its layout key there, every bench that carries a signal through the quad and the TIA (conv, iip3, ifbw, stab, stabcm, noise and mismatch) simulates the extracted core with the rest as schematic, although signoff's table labels those figures schematic. The whole-macro transients (wake, rewake, startup and coldpd) hold the sequencer as transistors under the 100 MHz clock, which costs about 0.2 CPU-seconds per simulated nanosecond. They run the core's schematic, through bench/macro.py with gosmix_quadtia left out of their cell list, so that no run exceeds 20 CPU-minutes. The model bench fits the Verilog-A model from block simulations at each corner and compares its conversion gain with the transistors'. The sequencer's logic is judged by seqsim (its self-checking testbench in Icarus) and seqflow (the stock OpenROAD flow and timing of the routed block), which run once, without corners. The datasheet describes each.

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 9eacf46 (46 minutes on 8 cores, over the 45-minute bound, see Design failures). The Source column says where each figure comes from: extracted (the drawn quad and TIA extracted, the rest schematic), schematic (the whole-macro transients), model (the fitted Verilog-A model), RTL or routed (the sequencer). Rows marked own row are the design's own. An empty cell is a corner where the row is not run or where the run gave no value. The rows that miss their limit stand in `signoff/pending` with their reasons. The five sign-off corners are typ (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss, 1.08 V, -40 and 125 C, wcs passives) and fast_hot and fast_cold (ff, 1.32 V, 125 and -40 C, bcs passives). At fast_cold the bandwidth bench found its -3 dB point inside the sweep this time; where it finds none, its figure is the sweep's end (3.0 GHz), flagged by bw_limited.

<!-- results begin -->
<!-- Generated by doc/results.py from the sign-off run of .ci/run on a clean clone of commit 9eacf46. -->

| Figure | Limit | typ | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| Downconversion with positive gain, whole analog chain, typical (dB) | at least 0 at typ | 9.34 |  |  |  |  |
| Downconversion with positive gain, whole analog chain, every corner (dB) | at least 0 | 9.34 | 5.82 | 8.33 | 6.2 | 5.67 |
| Conversion gain, RF -30 dBm at 28.5 GHz, LO 0 dBm at 28 GHz, IF 500 MHz (dB) | at least 3 | 9.34 | 5.82 | 8.33 | 6.2 | 5.67 |
| IF bandwidth (-3 dB), small signal, driven through the quad (GHz) | at least 1 | 1.82 | 1.41 | 1.08 | 2.03 | 2.71 |
| IIP3 from two -25 dBm tones at 28.5 and 28.6 GHz, IM3 at 400 and 700 MHz (dBm) | at least -10 | -7.28 | -7.93 | -6.86 | -6.38 | -4.42 |
| Wake-up, PD release to READY, RF and LO quiescent (ns) | at most 300 | 256 | 266 | 276 | 305 | 255 |
| READY rise less the time supply current (2%) and IF common mode (10 mV) settle (ns) | at least 0 | 72.7 | -36.8 | -49.9 | 70.9 | 72.7 |
| Power-down supply current, bench reference excluded (uA) | at most 10 | 5.08 | 4.97 | 4.95 | 9.58 | 5.6 |
| IF common mode in power-down against its active value (mV) | at most 50 | 0.825 | 0.739 | 1.37 | 1.63 | 0.525 |
| Active power from the supply, LO drive excluded, typical (mW) | at most 30 at typ | 16.3 |  |  |  |  |
| TIA differential loop phase margin (deg) | at least 45 | 60.2 | 55.5 | 72.8 | 94.5 | 51.4 |
| TIA common-mode feedback loop phase margin (deg) | at least 45 | 62.5 | 83.9 | 77.6 | 66.4 | 62.4 |
| IF common-mode servo loop phase margin (deg) | at least 45 | 55.8 | 46.3 | 63 | 64.7 | 51.9 |
| After a supply ramp and PD release, READY rises only after supply current and IF common mode settle (ns) | at least 0 |  |  |  |  |  |
| Settled supply current after a supply ramp and PD release against an active reference core, so no loop is stuck (%) | at most 2 |  |  |  |  |  |
| Verilog-A model against transistors on conversion gain, parameters from block simulations at the same corner (dB) | at most 1 |  |  |  |  |  |
| Sequencer self-checking bench failures | at most 0 at typ |  |  |  |  |  |
| Unknown outputs after reset in Icarus | at most 0 at typ |  |  |  |  |  |
| Worst setup slack, slow and fast corners with 5% derate (ns) | at least 0 at typ |  |  |  |  |  |
| Worst hold slack, slow and fast corners with 5% derate (ns) | at least 0 at typ |  |  |  |  |  |
| Routing and DRC violations of the routed sequencer | at most 0 at typ |  |  |  |  |  |
| SSB noise figure, an estimate from .noise (dB) | at most 25 (stretch) | 21.4 | 21.1 | 24.7 | 25.4 | 22 |
| Conversion gain at typical (dB) | at least 6 at typ (stretch) | 9.34 |  |  |  |  |
| TIA differential loop gain at 500 MHz, at least 10 (own row) (dB) | at least 20 | 9.54 | 10.4 | 5.76 | 3.33 | 12.2 |
| Phase margin of the vcm buffer, broken at its inverting input (own row) (deg) | at least 45 | 85.2 | 81.4 | 82.8 | 86 | 85.8 |
| Largest loop-gain magnitude of the constant-gm loop, a positive-feedback loop that needs no crossover (own row) (dB) | at most -3 | -5.32 | -5.44 | -5.16 | -4.99 | -5.6 |
| IF common-mode loop phase margin in power-down, broken at its pin sense (own row) (deg) | at least 45 | 85.4 | 83.8 | 86.2 | 90 | 85.3 |
| IF common-mode loop phase margin while clamped with the bias on, broken at its pin sense (own row) (deg) | at least 45 | 64 | 60.2 | 55.1 | 65.8 | 70.1 |
| Largest quad device current with RF and LO quiet (own row) (uA) | at most 20 | 5.58 | 4.97 | 5.89 | 6.64 | 5.65 |
| Least vdss less abs(vds) of the quad devices, conversion bench (own row) (mV) | at least 0 | 45.6 | 6.42 | 52.8 | 97.9 | 55.7 |
| Least vdss less abs(vds) of the quad devices, two -25 dBm tones (own row) (mV) | at least 0 | 13.7 | -27 | 25.2 | 73.4 | 28.9 |
| Wake-up after a 300 ns power-down pulse that follows READY (own row) (ns) | at most 300 at typ | 256 |  |  |  |  |
| READY after a 300 ns power-down pulse rises only after supply current and IF common mode settle (own row) (ns) | at least 0 at typ | 73 |  |  |  |  |
| With PD low through the supply ramp, READY rises only after supply current and IF common mode settle (own row) (ns) | at least 0 at typ |  |  |  |  |  |
| With PD low through the supply ramp, settled supply current against an active reference core (own row) (%) | at most 2 at typ |  |  |  |  |  |
| IF common mode while clamped against its active value, the step the loads recharge after clamp release (own row) (mV) | at most 4 | 0.767 | 0.872 | 1.59 | 1.26 | 1.41 |

| Figure | Limit | Result |
|---|---|---|
| Untrimmed IF offset, 100 mismatch samples at 1.08 V, -40 and 125 C (mV) | at most 80 | 200 values, worst 7.06 at typ temp=-40 vdd=1.08 sample 56 |
| TIA transimpedance against nominal, 100 mismatch samples at 1.08 V, -40 and 125 C (dB) | at most 1.5 | 200 values, worst 0.396 at typ temp=125 vdd=1.08 sample 24 |
| READY after settle on mismatch samples, at the corner of the largest handover step (own row) (ns) | at least 0 at slow_hot | 0 values, worst no value |
| TIA output offset (tp less tn), RF and LO quiet, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) (mV) | at most 40 | 200 values, worst 14.6 at typ temp=125 vdd=1.08 sample 100 |
| Largest quad device DC current, RF and LO quiet, 100 mismatch samples at 1.08 V, -40 and 125 C (own row) (uA) | at most 20 | 200 values, worst 17.8 at typ temp=-40 vdd=1.08 sample 87 |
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
