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

The chip machine image carries the IHP kit under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout, netgen and Yosys. The main job, the conversion bench at the typical corner on the drawn core:

    python3 -m pip install numpy pytest && make all && signoff sim signoff/gosmix.toml conv --corner typ

The tests, which `.ci/run` calls after building:

    make test

`.ci/run` builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make crossings` runs the shortest benches at the corner crossings outside CI and writes doc/crossings.rst.

## Sign-off

The project needs the `signoff` command of the machine image. It judges the benches, the corners and the limits of the specification, and its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which lists the rows not yet met and the parts of the specification not yet built.

There are two configurations. signoff/gosmix_quadtia.toml (kind analog) holds the drawn core alone: DRC in the kit's KLayout deck, LVS, capacitance extraction and its transimpedance row. signoff/gosmix.toml (kind models) holds every row of the specification. Because gosmix_quadtia has its layout key there, every bench that runs through the quad and the TIA (conv, iip3, ifbw, stab, noise, mismatch and the wake-up family) simulates the extracted core with the rest as schematic, although signoff's table labels those figures schematic.

## Results

The figures below come from `signoff run signoff/gosmix.toml` on the working tree of commit RUNCOMMIT (the sign-off code of the final commit), with the quad and the TIA extracted in every bench that runs through them, and the wake bench at slow_cold from a separate `signoff sim` of the same tree, because that run stopped at signoff's 30-minute limit. Rows marked own row are the design's own. An empty cell is a corner where the row is not run or where the run gave no value. The rows that miss their limit stand in `signoff/pending` with their reasons. The five sign-off corners are typ (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss, 1.08 V, -40 and 125 C, wcs passives) and fast_hot and fast_cold (ff, 1.32 V, 125 and -40 C, bcs passives). At fast_cold the bandwidth bench found its -3 dB point inside the sweep this time; where it finds none, its figure is the sweep's end (3.0 GHz), flagged by bw_limited.

<!-- results begin -->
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
| rtl, flow | the sequencer in SystemVerilog and its synthesis to sg13g2 cells |
| bench | ngspice decks, the measurement package, the command benches and the crossings runner |
| signoff | the two configurations, the copy of the locked limits, and the pending list |
| tests | measurement tests, test cases, the planted faults |
| doc | datasheet, design review, failure notes, crossings, plots and their generators |

The leaf cells are net-label xschem schematics with the reason for each size beside the device. `make` netlists them into `build/xschem`, draws gosmix_quadtia into `build/layout` and synthesises the sequencer into `build/seq/gosmix_seq.spice`.
