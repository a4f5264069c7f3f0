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

The figures of the first full sign-off run are entered here once it has finished.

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
