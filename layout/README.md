# gosmix_quadtia layout

gosmix_quadtia is the drawn core: the quad and the TIA with the sp, sn and feedback wiring between them. `gosmix_quadtia.tcl` places the kit's Magic device generators and draws the wires, and `make layout` runs it into `build/layout/gosmix_quadtia.gds`. Magic leaves EXTBlock off its rppd resistors, so `extblock.py` adds it to the GDS afterwards. `doc/layout_png.py` draws `doc/layout.png` from the built GDS.

## Floorplan

Two rows of devices face a routing channel. Every device pin lands on Metal3 and drops on a vertical Metal4 stub to a Metal3 trunk of its net. The upper half of the channel serves the top row and the lower half the bottom row, and a Metal4 bridge joins the two trunks of a net where no stub runs. The quad's LO and RF trunks run nearest the top row, which keeps their stubs short, and a quiet net (a rail, a bias or a common-mode node) runs between the two halves of every TIA pair.

| Row | Contents, left to right |
|---|---|
| top | tail mirrors and the CMFB pair in one n-well, the input sinks and the quad in one substrate ring, both input pairs in a second n-well |
| bottom | CMFB compensation cap and loads, feedback and input caps either side of the rsil array, stage-1 rppd loads, stage-1 and stage-2 nMOS loads |

The input pair is centred on x = 0, and so is the rsil array below it.

## Matching

| Group | Arrangement |
|---|---|
| quad | eight single-finger units, each device split in two and mirrored about the array centre (M1 M3 M4 M2, M2 M4 M3 M1), dummies at both ends, placed against the input pair |
| input pairs (stage 1 and 2) | four units of four fingers per side, ABBAABBA, with dummy units at both ends |
| CMFB pair | ABBA of single fingers with dummies |
| tail mirrors | MP2T and MP1T split into eight-finger units mirrored about the diode MPD, with dummies |
| input sinks | MSP, MSN, MND and MOFF in single fingers, mirrored about the group centre |
| stage-2 loads | ABBA |
| rsil | 102 um segments: Rf in two per side, common-centroid (ABBA) at the pair axis, the CM sense resistors in twelve per side mirrored outward, dummies at both ends |

## Sizes that differ from the schematic

| Device | Schematic | Layout | Value |
|---|---|---|---|
| CC | cap_cmim 40 x 40 um | two 28.27 x 28.27 um plates (the schematic now says so, m = 2) | within 0.01% |
| RFA, RFB | rsil 2 x 204 um | two 102 um segments in series | +0.6% from the added contact resistance |
| RCA, RCB | rsil 2 x 1224 um | twelve 102 um segments in series | +1.2% from the added contact resistance |

The kit's MIM generator stops at 30 um a side, which is why CC is split. LVS merges the series segments, so the schematic keeps the single resistors.
