# Layout

Badstep's first stage is drawn whole, and the second stage is not drawn yet. `layout/macro.py` places the drawn core (`layout/core.py`) with the drawn ring (`layout/ring.py`) below it, draws CLK, VIN and VSS between them, and labels every pin on metal at the macro's edge. Every script is a short gdstk program over the device helpers in `layout/parts.py`. `make layout` writes build/gds/badstep_core.gds, badstep_ring.gds and badstep.gds, and `make extract` extracts all three and merges their fingers.

![Macro layout: whole macro, and the ring's interface with its first stage](macro.png)

## Macro

| Block | Place | Size |
|---|---|---|
| Core | top, on the macro's axis | 376 x 443 um |
| Ring | below the core, its risers on the macro's left edge | 210 x 501 um |
| CLK | the ring's outermost bus line, up left of the clock generator, along its CLK track | 52.0 fF in all |
| VIN | two met2 straps from the ring's VIN line into the clock generator's VIN rail | |
| VSS | the ring's VSS line carried right past the clock generator, up into its VSS rail | |

The macro is 376 x 947 um (356290 um2, signoff's figure for badstep). The space right of the ring is empty, because the ring is narrower than the core and its pins must reach the left edge.

| Pin | Metal | Edge |
|---|---|---|
| VIN, VSS | met3 | left |
| TRIM0..TRIM10 | met3 | left |
| VOUT | met4 | top |

The macro's own configuration (signoff/badstep_macro.toml) runs DRC, LVS and extraction on the whole cell, so what the assembly draws between the blocks is checked as well as the blocks. The rows of the specification simulate the two blocks each extracted on its own, joined by `benches/top.spice`, whose CLK wire (17.4 fF) is the macro's CLK capacitance less what the ring's and the core's own extractions carry on it (28.2 and 6.4 fF).

The deep n-well of the doubler's NMOS pair has no diode in Magic's extraction, so no layout can show its junction to LVS. We keep that junction in the benches: every deck adds the kit's ps2dn diode (118 um2, 45 um) between VSS and VIN. The drawn macro's LVS netlist, circuits/badstep_drawn.spice, holds the two drawn blocks alone. The macro's own netlist, circuits/badstep.spice, adds the second stage with VOUT2 and EN2, which is not drawn yet.

## Ring

The ring's floorplan, its matching and its extracted capacitance against the estimates it replaced are in the ring note. In short, stage and field cells 32 um wide alternate along a band between two folded rows, one stage cell and one field cell are placed ten times, every node is one field and one stage crossing long, and the trim lines run as shared buses above and below the rows.

## Core

The drawn core holds the capacitor array in the middle, the clock generator below it and the doubler above it, all on one vertical axis. `layout/core.py` draws it from chosen coordinates and straight wires, using the device helpers (a multi-finger lvt MOS, a MIM unit, taps and contact stacks) and the array in `layout/caparray.py`. `make layout-png` draws the pictures from the GDS files with `layout/plot.py`.

![Core layout: whole core, clock generator, doubler](layout.png)

### Floorplan

| Block | Place | Contents |
|---|---|---|
| Capacitor array | centre, 370 x 387 um | 8 x 8 active units of 35 x 35 um in a checkerboard, a ring of 36 dummies |
| Clock generator | below the array, 191 x 31 um | NMOS row under the VSS rail, a met3 channel, the PMOS row in one n-well over the VIN rail |
| Doubler | above the array, 30 x 19 um | NMOS pair in one deep n-well, an output PMOS each side in its own n-well, a met3 channel below |
| VIN riser | left of the array | met2 from the VIN rail of the clock generator to the doubler's well strap |

The ports are labelled on metal in the top cell: VIN and VSS on the two met1 rails of the clock generator, CLK, PH1 and PH2 on their met3 channel tracks and VOUT on the doubler's channel track. PH1 and PH2 are ports so that the second stage's drivers can follow the plates.

### Matching

- Arrays A (FLYA, PH1) and B (FLYB, PH2) are interleaved as a checkerboard, so both have their centroid at the centre of the array, and mirroring about the vertical axis turns every A unit into a B unit.
- Every active unit sees a unit on each side. The ring of dummies has both plates on VSS (a via3 outside each dummy's capm joins its met4 to its met3), so LVS drops them as shorted devices.
- A units reach their straps below their row and B units above it. Each row channel carries a FLYA and a FLYB strap on met4, 1.2 um apart, and a PH1 or PH2 strap on met2 below the tabs. The A straps run to the collectors on the left edge and the B straps to the right edge, so the two nets never cross. The collectors, the unit geometry and every strap's length are mirror images. The A straps sit one channel lower than the B straps, since a strap that crosses the axis cannot belong to both nets.
- The clock generator is drawn as two mirror halves about the axis: the PH1 path on the left and the PH2 path on the right, each NAND, predriver and final driver at the same distance from the axis as its twin. The input buffer sits on the axis, its first inverter left and its second right. Nets of the two phases share one channel track, one half each side.
- The doubler pairs are mirrored too. MNA and MNB share one deep n-well and one p-tap, with their gate pads facing the axis, and MPA and MPB sit 12 um out on either side. Each PMOS's n-tap reaches over its gate pad, so its body and gate share one stub, and the stubs of both halves are placed from the end nearer the axis, which makes the halves exact mirror images.

### Wells and junctions

- The NMOS pair sits in one isolated p-well inside a deep n-well. A contacted n-tap in the ring over the deep n-well edge and a p-tap in the p-well both connect to VIN through the met1 strap over the pair's sources, so no junction of the pair is forward biased in steady state.
- Each output PMOS has its own n-well with a contacted n-tap on its gate net (FLYB for MPA, FLYA for MPB), 4.5 um or more from the deep n-well.
- Magic extracts the capacitance of these wells to the substrate but no diode. The deep n-well junction's leakage is therefore a kit diode (ps2dn, 118 um2, 45 um) that every bench deck adds (section Macro). The n-wells of the PMOS pair have no kit diode, so only their capacitance is simulated. The block testbenches in benches/blocks add the former wire and well estimates themselves, because the doubler and the array lost them.

### Extraction

Magic writes every gate of a multi-finger device as a device of its own, 262 MOS devices for the 28 of the schematic, and ngspice then ran the whole-circuit benches about four times slower (a 96 s probe against 22 s). `make extract` therefore runs `signoff extract` (on layout/extract.toml, whose cells name no merged netlist, since a configuration that names one cannot extract before it exists) and then `layout/fingers.py`, which merges parallel fingers back into one device with w and the junction areas added and nf set to the finger count. Every capacitor of the extraction is kept. signoff/badstep.toml simulates that netlist of the core and of the ring, and signoff/badstep_ring.toml and signoff/badstep_macro.toml their own (each an `extracted` key). signoff checks that it matches the schematic and carries at least half of Magic's capacitance. The core's own configuration, signoff/badstep_core.toml, simulates Magic's netlist unchanged.

Extracted parasitics of note (build/extracted/badstep_core.spice, written by `signoff extract layout/extract.toml badstep_core`):

| Between | Capacitance | Note |
|---|---|---|
| FLYA and PH1, FLYB and PH2 | 3.44 pF each | strap overlap, in parallel with the flying capacitor |
| PH1 or PH2 and VSS | 0.87 pF each | bottom plates and straps |
| FLYA or FLYB and VSS | 0.21 pF each | top-plate straps and the PMOS wells |
| FLYA and FLYB | 0.42 pF | adjacent met4 straps, counted twice because the nodes swing in opposite directions |
| PH1 and PH2 | 0.33 pF | |

The top-plate load, FLYA to VSS plus twice FLYA to FLYB, is 1.05 pF or 1.3% of the 78.4 pF array, inside the 3% of the plan's budget. With the earlier array of 25 um units it was 0.76 pF, or 1.9% of 40 pF.

## Sign-off figures

From the CI run on a clean clone of commit 9b14046 (2026-12-25), every drawn cell has zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS match:

| Configuration | Cell | Area (um2) | Extracted wiring (fF) | Own row | Verdict |
|---|---|---|---|---|---|
| signoff/badstep_core.toml | badstep_core | 166826 | 10365 | unloaded ratio of the core alone, 1.953 (ff_70) to 1.977 | SIGNOFF PASS |
| signoff/badstep_ring.toml | badstep_ring | 104352 | 3356 | trim-range margin of the ring alone, 23.8% (ff_70, 0.40 V) or more | SIGNOFF PASS |
| signoff/badstep_macro.toml | badstep | 356288 | 13765 | unloaded ratio of the drawn macro after a trim search, 1.961 (ff_70) to 1.977 | SIGNOFF PASS |

The core alone runs with a 5 kHz clock through 10 kohm and 470 pF on VOUT on Magic's netlist. The ring alone has CLK on the clock generator's schematic and the CLK wire of the top level. The macro runs on its whole extraction with the fingers merged, with the deep n-well diode added. The extracted parasitics in the core's table above come from `signoff extract` of the same layout, run outside CI.

The core's planted layout fault (tests/faults/array_parity.patch) writes the checkerboard's parity with a product for the sum, so the arrays hold 48 and 16 units, and LVS refused it in the same run. The ring's (tests/faults/enable_trim_line.patch) draws the 16-unit leg's enable on the 8-unit leg's trim line, and LVS refused it too.
