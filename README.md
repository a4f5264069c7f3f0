# gosmix

gosmix is a 28 GHz receive downconverter hard macro on IHP SG13G2. A single-ended RF and LO port each feed a lumped centre-tapped balun. A double-balanced quad of sg13_lv nMOS, biased in the linear region at VDS = 0, works as four variable resistors with the LO on the drains and the RF on the gates. The quad's IF current flows into a two-stage pMOS-input transimpedance amplifier, followed by a two-pair IF amplifier and 50 Ohm source followers. A bias distributor with power-down, a common-mode clamp, a power-on reset and start-up, and a small synchronous sequencer bring the macro out of power-down and raise READY once the bias and the IF common mode have settled.

```
            vg (rf centre tap)
  rf --[balun, tap]--rfp,rfn--+
                             [quad]--sp,sn--[tia]--tp,tn--||--[if amp]--||--[followers]--ifp,ifn
  lo --[balun, full]--lop,lon-+         (rf dc taken by sinks)                       |
            vcm (lo centre tap)                                      clamp to vifcm while clamp_en
  iref --[bias]-- vg, vcm, vifcm, bias currents, clamp, cm_ok, por
  clk, pd, por, cm_ok --[seq]-- bias_en, clamp_en, ready
```

## Quick start

The chip machine image carries the IHP kit under `$PDK_ROOT`, ngspice, xschem and Yosys. The main job, the conversion bench at the typical corner:

    python3 -m pip install numpy pytest && make all && signoff sim signoff/gosmix.toml conv --corner typ

The tests, which `.ci/run` calls after building:

    make test

`.ci/run` builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command of the machine image. It judges the benches, the corners and the limits of the specification, and its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which lists the rows not yet met and the parts of the specification not yet built.

## Results

Every figure below is from the schematic (no block is drawn yet), made by the `signoff run` of `.ci/run` on a clean clone of commit 01cd82c. Rows marked own row are the design's own. An empty cell is a corner where the row is not run or where the run gave no value; the rows that miss their limit stand in `signoff/pending` with their reasons.

| Figure | Limit | typ | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | at least 3 (6 at typ, stretch) | 7.57 | 6.49 | 8.76 | 4.12 | 3.47 |
| Active power, LO drive excluded (mW) | at most 30 at typ | 17.5 | 10.2 | 15.3 | 30.9 | 20.7 |
| IF bandwidth (GHz) | at least 1 | 2.16 | 1.55 | 1.08 | 2.17 | 3 |
| IIP3 (dBm) | at least -10 | -6.03 | -8.1 | -6.51 | -5.09 | -2.54 |
| Wake-up, PD release to READY (ns) | at most 300 | 256 | 256 | 406 | 3025 | 275 |
| READY less settle time (ns) | at least 0 | 33.7 | -505 | -217 | 68.6 | -278 |
| Power-down current (uA) | at most 10 | 6.05 | 4.8 | 6.18 | 17.9 | 6.99 |
| IF common mode in power-down against active (mV) | at most 50 | 4.5 | 14 | 11.2 | 195 | 23 |
| READY less settle time after a supply ramp (ns) | at least 0 | 62.3 |  | -151 | -451 | -514 |
| Settled current against an active core (%) | at most 2 | 0.0868 |  | 0.0711 | 0.0713 | 0.0885 |
| TIA differential phase margin (deg) | at least 45 | 58.7 | 53.9 | 69 | 88.5 | 50.6 |
| TIA CMFB phase margin (deg) | at least 45 | 64.1 | 82.9 | 85.1 | 67.8 | 65.7 |
| IF servo phase margin (deg) | at least 45 | 74.1 | 83.8 | 100 | 85.3 | 70.2 |
| SSB noise figure, estimate from .noise (dB) | at most 25 (stretch) | 22.8 | 20 | 23.5 | 27.7 | 24.3 |
| TIA loop gain at 500 MHz (own row) (dB) | at least 20 | 11.1 | 12 | 7.9 | 5.27 | 13.4 |
| Quad idle current (own row) (uA) | at most 20 | 5.3 | 5.06 | 6.1 | 6.11 | 5.1 |
| Quad linear-region margin, conversion (own row) (mV) | at least 0 | 45.7 | 4.31 | 51.4 | 100 | 57.7 |
| Quad linear-region margin, two tones (own row) (mV) | at least 0 | 16.9 | -28.9 | 22 | 82 | 38 |
| Wake-up after a 300 ns PD pulse (own row) (ns) | at most 300 | 255 |  |  |  |  |
| READY less settle time after a 300 ns PD pulse (own row) (ns) | at least 0 | 52.3 |  |  |  |  |
| READY less settle time, PD low through the ramp (own row) (ns) | at least 0 | 62.3 |  |  |  |  |
| Settled current, PD low through the ramp (own row) (%) | at most 2 | 0.0868 |  |  |  |  |

The mismatch rows run 100 fixed-seed samples at the typical process, 1.08 V, at -40 and 125 C, each against its mismatch-free nominal.

| Figure | Limit | Result |
|---|---|---|
| IF offset, 100 samples (mV) | at most 80 | 7.17 at -40 C, 5.47 at 125 C, worst sample |
| TIA transimpedance against nominal, 100 samples (dB) | at most 1.5 | 0.169 at -40 C, 0.259 at 125 C, worst sample |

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
| xschem | leaf schematics (gosmix_balun, gosmix_quad, gosmix_tia, gosmix_ifamp, gosmix_buf, gosmix_bias) and xschemrc |
| spice | gosmix_core.spice and gosmix.spice, the levels above the leaf cells |
| rtl, flow | the sequencer in SystemVerilog and its synthesis to sg13g2 cells |
| bench | ngspice decks, the measurement package and the mismatch command |
| signoff | the configuration, the copy of the locked limits, and the pending list |
| tests | measurement tests, test cases |
| doc | datasheet, design review, failure notes |

The leaf cells are net-label xschem schematics with the reason for each size beside the device. `make` netlists them into `build/xschem` and synthesises the sequencer into `build/seq/gosmix_seq.spice`.
