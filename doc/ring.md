# Ring oscillator (badstep_ring)

The ring is five `dls_inv` stages in a loop, each node loaded by a binary field of switched MIM capacitors (`load_field`), followed by two static inverters that turn the slow ring edge into the full-swing clock CLK. It is drawn by `layout/ring.py` and every figure below comes from its extraction unless a section says otherwise. Every stage draws its drive from native transistors held at zero gate bias, so the frequency follows their zero-bias current, which moves about 50x from ss_0 to ff_70 at the widths and lengths used. An 11-bit static trim word sets the footer drive and the node load.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 0.40 to 0.60 V input |
| VSS | supply | ground |
| TRIM0..TRIM4 | static input | drive field, binary, set = more footer drive (faster) |
| TRIM5..TRIM10 | static input | load field, binary, set = more node load (slower) |
| CLK | output | static clock, full swing, about 5 kHz after trim |

`dls_inv` has the ports `A Y VIN VSS D0 D1 D2 D3 D4`, where D0..D4 are the drive enables of its footer legs. The ring ties them to TRIM0..TRIM4 in all five stages.

## Stage

From VIN to VSS a stage contains:

- an lvt PMOS (w = 0.63, l = 0.8) gated by the input,
- a native nfet_05v0_nvt header (w = 4, l = 0.9) whose gate and source are the stage output, so it passes its zero-bias current and limits the rising edge,
- an lvt NMOS (w = 2, l = 0.15) gated by the input,
- a footer of native nfet_05v0_nvt devices with their gates at VSS: a base of 8 units that is always on, and legs of 2, 4, 8, 16 and 32 units, each below its own lvt NMOS enable (w = 0.42, l = 0.8).

A footer unit is a stack of two native fingers (w = 1.05, l = 25), 13 pA at ss_0 and 0.64 nA at ff_70. Legs are built from whole fingers (nf = 2 to 32) because the native's current per um rises with finger width: a w = 0.42 finger carries 7.7 pA/um at ss_0, a w = 3.36 finger 49 pA/um. Narrow legs broke the binary weights in the first cut (the 1-unit leg added 4% instead of 20%).

The falling edge is set by the footer current, which the PMOS must not out-leak at ff_70. An lvt PMOS at w = 0.42 and l = 0.8 leaks 1.2 nA there at zero gate drive and 0.4 V, and 1.34 nA at 0.6 V, so the w = 0.63 device leaks about 2 nA against about 5.1 nA for the 8-unit base. That is the same margin as the first circuit (1.2 against 3.2 nA). A w = 0.84 PMOS stalled the slowest code at ff_70 and 0.60 V.

The rising edge is set by the PMOS and the header. With the plate capacitances counted the header at w = 2 limited the fastest code at ss_0, and w = 4 raised it by 30% (7.30 against 5.61 kHz in trial decks with a w = 0.84 PMOS).

Each leg's lvt enable sits above its native stack. A disabled leg has its enable at zero gate drive, with the natives holding its source within a millivolt of VSS, so it relies on the enable's low zero-bias current. The enables are at l = 0.8 rather than l = 0.15, because the halo implants give the short device a higher threshold. At w = 0.42 and ff_70 with 0.6 V across it, the l = 0.8 enable leaks 5.3 pA against 21.8 pA, and at ss_0 with 0.4 V on its gate it passes 1.5 nA at 10 mV against 28 pA, so one minimum device carries even the 32-unit leg. The leg table of the first circuit (benches/blocks/ring_leg.sp, l = 0.15 enable) is kept for reference:

| Corner | Enabled (pA) | Disabled (pA) | Disabled share | Enable gate-source, disabled (mV) |
|---|---|---|---|---|
| ss_0 | 13.4 | 0.0027 | 0.02% | 0.0 |
| ff_70 | 685 | 17.9 | 2.6% | -0.9 |

Two ways to put a disabled leg into super cut-off were tried and dropped (see the failure notes). An enable below the natives leaves their capacitance on F, and an enable on both sides leaves floating nodes that cost six times the CPU time at ss_0.

## Device choice

Zero-gate-bias currents per um of width at 0.4 V drain bias, from operating-point runs with the simulator floors of the project header:

| Device | ss_0 | tt_27 | ff_70 | ff_70 / ss_0 |
|---|---|---|---|---|
| nfet_05v0_nvt, w = 1, l = 0.9 | 1.85 nA | 14.6 nA | 119 nA | 64x |
| nfet_05v0_nvt, w = 1, l = 20 | 29.5 pA | 200 pA | 1.50 nA | 51x |
| nfet_05v0_nvt, w = 0.42, l = 20 | 7.7 pA | | 0.89 nA | 115x |
| nfet_05v0_nvt, w = 3.36, l = 20 | 49 pA | | 1.90 nA | 39x |
| nfet_03v3_nvt, w = 1, l = 0.9 | 76 nA | 348 nA | 1.33 uA | 17x |
| nfet_03v3_nvt, w = 0.42, l = 0.9 | 9.9 nA | 150 nA | 1.10 uA | 110x |
| nfet_01v8_lvt, w = 1, l = 0.15 | 12.6 fA | 0.52 pA | 31 pA | 2500x |
| pfet_01v8_lvt, w = 1, l = 0.35 | 4.4 pA | 1.05 nA | 87 nA | 20000x |
| pfet_01v8, w = 1, l = 0.15 | 62 fA | 7.3 pA | 0.91 nA | 15000x |

- The nfet_03v3_nvt has the smallest spread at w = 1, but only because it sits near moderate inversion at 76 nA/um. A 5 kHz ring needs tens of pA per stage, and stacking or narrowing the 3.3 V native to get there brings its spread back above 100x.
- The nfet_05v0_nvt at long l and wide fingers gives 39x to 51x. At -0.4 V gate bias it still conducts only 4 fA/um (ss_0) to 6 pA/um (ff_70).
- No 1.8 V PMOS has a zero-bias spread under 10000x, so the footer uses natives with their gates at VSS rather than the PMOS footer of the original DLS gate.

The gate capacitance of the candidates was not measured separately. The stage was compared by its delay in five-stage rings instead (testbenches under the ring run folder, not kept in the repository):

- With the native header above the PMOS, as in the original DLS gate, the PMOS and the header starve each other at the start of the rising edge. The ring ran at 97 Hz at ss_0 against 1.76 kHz with the PMOS first, at the same footer.
- With the lvt PMOS at l = 0.35 the PMOS out-leaks any footer that can still reach 5 kHz at ss_0, and the ring stalls at tt_27.
- The on(ss_0) to off(ff_70) ratio of the 1.8 V PMOS devices at 0.4 V is 1.0 (pfet_01v8, l = 0.15) to 2.9 (pfet_01v8_lvt, l = 0.8). This ratio, not the native, limits how weak the slowest code can be.

## Trim word

| Field | Bits | Realisation | Effect |
|---|---|---|---|
| drive | TRIM0..TRIM4 | footer legs of 2, 4, 8, 16 and 32 units on an 8-unit base | footer current 8 to 70 units, first step 1.25x |
| load | TRIM5..TRIM10 | MIM units of about 32 fF, binary, one group per ring node | 0 to 63 units per node |

Both fields are monotonic. The fastest code is 0x01f and the slowest is 0x7e0. The fifth drive bit was added because the plate capacitances below take most of the node load at the fastest code. Scaling the footer and the load field together did not restore the range (a footer of twice the units gave 4.95 kHz at ss_0 with twice the load), while a wider drive field moves only the fastest code.

## Load field

Each node carries six MIM units of 1, 2, 4, 8, 16 and 32 times the smallest, whose sides grow by 2x in turn over a 3.61 um drawn side plus the model's 0.15 um edge loss (3.76 x 3.76 up to 29.03 x 14.59). A unit has three devices besides the MIM:

- XS, an lvt NMOS (l = 0.8) from the met3 bottom plate to VSS, gated by the load bit, which enables the unit. Its width is 0.42 for the four small units, 0.84 and 1.68 for the two large ones, so the switch time constant stays under 2 us at ss_0.
- XP, an lvt NMOS (w = 0.42, l = 0.5) from the plate to the ring node, gated by K, the load bit inverted. It pins a disabled plate to its node.
- The capacitance of the bottom plate to the substrate, which the kit's MIM model leaves out. The schematic carried it as a capacitor per unit (the capm size plus the 0.14 um met3 enclosure, at the nominal metal3 figures of the kit's Magic technology file, 21.6 fF a node). The drawn ring takes it from its extraction, 18.6 to 19.0 fF a node (section Layout).

XS and XP share the plate diffusion, and pairs of pins share a node diffusion. One static inverter per load bit (lvt, PMOS at l = 4) makes K0..K5 from the trim bits for all five nodes. Its long PMOS leaks about 0.1 nA at ff_70 with the bit set, and still passes 170 pA into K at ss_0.

A disabled plate follows its node through the MIM, so the plate's substrate capacitance is always on the node. The pin keeps the plate at its node's level. Without it a plate that starts at the wrong level is driven below VSS, where XS turns on with source and drain swapped, and the plate's mean level then creeps back at subthreshold currents over many periods.

## Layout

`layout/ring.py` draws the ring with gdstk from three cells: the stage (`layout/dls.py`), the load field and the interface (`layout/loadfield.py`). `make layout-ring` writes build/gds/badstep_ring.gds, and `make extract-ring` extracts it and merges its fingers.

### Floorplan

Stage and field cells are 32 um wide and alternate along a band between two rows, folded so that every node runs from its driving stage through its own field into the next stage:

```
 IO  S0  F1  S1  F2  S2        row 1, left to right
     F0  S4  F4  S3  F3        row 2, rotated by 180 degrees
```

- A stage cell (32 x 226 um) holds its head at the band edge (the PMOS, the native header and the pull-down, single fingers) and its footer above it in four tiers of vertical native stripes, 18, 18, 18 and 16 stripes of w = 1.05, with the enables in two channels between the tiers. A is met4 from the cell's left edge to the gates, Y met4 from the drains to its right edge, both 0.3 um wide over nothing else.
- A field cell (32 um wide, its devices within 46 um of the band) holds the 32-unit MIM at the band edge, whose top plate carries the node from one side of the cell to the other, the other five units stacked above it and joined by short met4 links, and three switch groups, each with one N strip for two pins.
- The interface cell (23.7 um wide) sits left of the first stage. Its first inverter takes N0 from the jog where N0 changes rows, with 2.5 um of wire.
- The 17 trim and load-bit lines, VSS, VIN and CLK run as met3 buses above row 1 and below row 2, and met2 risers left of the interface join the two rows. Every cell reaches the buses by met2 stubs from its top edge.

The ring is 210 x 501 um (104350 um2 drawn, signoff's figure). N0 and N3 change rows through a met4 jog at each end of the band, about 3 um long.

### Matching

- One stage cell and one field cell are drawn and placed ten times, so the five stages and the five fields are identical. The second row is the same cells rotated, not mirrored.
- Every node is one field and one stage crossing, so the nodes have the same wire. N0 and N3 carry the short jog, and N0 the interface's input as well.
- The drive and load lines are shared by every stage and field of a row, and the risers join the two rows at one end.

### Extracted capacitance against the estimates

The schematic carried every node's plate capacitances (21.6 fF) and a node wire of 4 fF (5 fF on N0). From `signoff extract` of the drawn ring (build/extracted/badstep_ring.spice, nominal extraction style), node by node in fF:

| Node | To VSS | To VIN and other nets | To its own bottom plates | Bottom plates to VSS | Estimate, wire and plates |
|---|---|---|---|---|---|
| N0 | 5.28 | 1.57 | 2.78 | 18.96 | 5 and 21.6 |
| N1 | 4.28 | 1.38 | 2.65 | 19.04 | 4 and 21.6 |
| N2 | 4.28 | 1.38 | 2.65 | 19.04 | 4 and 21.6 |
| N3 | 4.50 | 1.15 | 2.77 | 18.63 | 4 and 21.6 |
| N4 | 4.28 | 1.38 | 2.65 | 19.04 | 4 and 21.6 |

- N1, N2 and N4 are the same to 0.01 fF. N3 has the jog and N0 the jog and the interface's input, which the schematic counted as 1 fF more.
- The node-to-plate couplings sit in parallel with the MIM units and cost nothing at the fastest code, where every plate is pinned to its node.
- The wire to VSS and other nets is 5.7 to 6.9 fF a node against the 4 to 5 fF estimate, and the plates are 12% under their estimate, so the fastest code at ss_0 and 0.40 V runs 7.00 kHz drawn against 7.13 kHz on the schematic.

The first cut of the layout used 62 um cells and put 15.4 fF on every node, so the fastest code ran 4.76 kHz at ss_0 (see the failure notes).

### Capacitance corners (R20)

Magic's extraction, and so every row, uses the kit's nominal capacitance figures at every corner. `make ring-caps-records` extracts the drawn ring again with the kit's high-capacitance style at ss_0, where the fastest code binds, and with its low-capacitance style at ff_70, where the slowest code binds (`benches/ring_caps.py`, Magic styles ngspice(hrhc) and ngspice(lrlc), metal3 16.3 and 10.2 aF/um2 against 12.37), and runs the ring alone on each. The nominal style in the same script reproduces the sign-off extraction (3356 fF in all, 7.00 kHz).

| Corner | Supply | Style | Fastest code (kHz) | Slowest code (kHz) | trim_range margin |
|---|---|---|---|---|---|
| ss_0 | 0.40 V | nominal | 7.00 | under 0.5 | 40.0% |
| ss_0 | 0.40 V | high | 6.09 | under 0.5 | 21.9% |
| ss_0 | 0.60 V | nominal | 11.01 | under 0.5 | 100% |
| ss_0 | 0.60 V | high | 9.62 | under 0.5 | 92.3% |
| ff_70 | 0.40 V | nominal | 1055 | 3.81 | 23.9% |
| ff_70 | 0.40 V | low | 1153 | 3.80 | 24.0% |
| ff_70 | 0.60 V | nominal | 1269 | 3.68 | 26.4% |
| ff_70 | 0.60 V | low | 1382 | 3.67 | 26.5% |

The high style costs the fastest code at ss_0 13% (7.00 to 6.09 kHz at 0.40 V), close to the review's schematic estimate of 6.12 kHz, and leaves a margin of 21.9% against the row's 10%. At ff_70 the low style moves the slowest code by under 0.3%, because the MIM units set it. The records are build/records/ring_caps_*.txt of the commit that the README names, run outside CI.

## Results

The range tables and the trimmed clock below come from the drawn ring. The sections on settling, mismatch at ss_0, trim steps, disabled drive legs and simulator floors were run on the ring as a schematic with its plate and wire estimates, before it was drawn, and were not repeated on the drawn ring. "Extracted core" in them means that schematic ring beside the extracted core.

### Range against corner and supply

Fastest (0x01f) and slowest (0x7e0) codes of the drawn ring alone (its extraction with the fingers merged), CLK loaded with 5 fF and a 2 fF wire estimate, VIN through 10 ohm, trim pins through 10 kohm. The ring nodes start alternately at 0 and VIN and every plate starts at 0, so the plates of the odd nodes start at the wrong level. Every figure is read from the last four whole periods, which lie within 1% of their mean. Reproduced by `make spread` (`tables/spread.py`, on the code of the commit that the README names). The sign-off row ring_trim_range runs the same end codes with CLK on the clock generator instead (README).

<!-- spread begin -->
| Supply | Corner | Fastest code (kHz) | Slowest code (kHz) | Range |
|---|---|---|---|---|
| 0.40 V | ss_0 | 6.99 | 0.03 | 205x |
| 0.40 V | tt_27 | 91.40 | 0.35 | 262x |
| 0.40 V | ff_70 | 1050.57 | 3.81 | 276x |
| 0.60 V | ss_0 | 11.01 | 0.03 | 316x |
| 0.60 V | tt_27 | 122.30 | 0.33 | 375x |
| 0.60 V | ff_70 | 1256.54 | 3.68 | 341x |

At 0.40 V the fastest code at ss_0 runs at 6.99 kHz (at least 5.5 needed) and the slowest code at ff_70 at 3.81 kHz (at most 4.5 allowed).
At 0.60 V the fastest code at ss_0 runs at 11.01 kHz (at least 5.5 needed) and the slowest code at ff_70 at 3.68 kHz (at most 4.5 allowed).
<!-- spread end -->

The binding cases are the fastest code at ss_0 and 0.40 V and the slowest code at ff_70 and 0.60 V, as expected. Both keep a margin for mismatch: 27% above 5.5 kHz and 18% under 4.5 kHz. Note that the frequency at ss_0 rises with supply, because the switching point of each stage moves with VIN while the native currents barely do.

### Crossings of the ranges

The same end codes at the crossing corners of the kit script, with the same loads and start. ss_70 and ff_0 cross process with temperature, and ss_0_rclow and ff_70_rchigh set the resistors and capacitors against the transistors.

<!-- crossings begin -->
| Supply | Corner | Fastest code (kHz) | Slowest code (kHz) | Range |
|---|---|---|---|---|
| 0.40 V | ss_70 | 136.18 | 0.65 | 209x |
| 0.40 V | ff_0 | 87.71 | 0.30 | 292x |
| 0.40 V | ss_0_rclow | 7.01 | 0.04 | 159x |
| 0.40 V | ff_70_rchigh | 1047.82 | 2.94 | 356x |
| 0.60 V | ss_70 | 250.53 | 0.64 | 392x |
| 0.60 V | ff_0 | 108.69 | 0.28 | 392x |
| 0.60 V | ss_0_rclow | 11.03 | 0.04 | 245x |
| 0.60 V | ff_70_rchigh | 1267.40 | 2.85 | 445x |

At 0.40 V the slowest fastest code is 7.01 kHz at ss_0_rclow (at least 5.5 needed) and the fastest slowest code 2.94 kHz at ff_70_rchigh (at most 4.5 allowed): 5 kHz is covered.
At 0.60 V the slowest fastest code is 11.03 kHz at ss_0_rclow (at least 5.5 needed) and the fastest slowest code 2.85 kHz at ff_70_rchigh (at most 4.5 allowed): 5 kHz is covered.
<!-- crossings end -->

- The capacitor corner matters at the slowest code, where the MIM units are most of the node load. ff_70_rchigh runs 23% slower than ff_70 there (2.94 against 3.81 kHz at 0.40 V). The extracted capacitances are nominal in every corner, so the capacitor corner moves only the MIM units (the section Layout shows the high and low extraction styles).
- At the fastest code the plates and the wiring, not the MIM, set the node load, and ss_0_rclow moves it by 0.3% (7.01 against 6.99 kHz).
- No trim search and no whole-circuit run was made at the crossings on the drawn ring. The whole-circuit crossings in the design review (X1) ran with the ring as a schematic with estimates.

### Settling

Before this revision a ring with load units on settled slowly for two reasons, both seen in ring-alone runs at ss_0 and 0.40 V with the plate capacitances added to the old schematic:

- An enabled unit was not held at VSS. At l = 0.15 the lvt switch passes 28 pA at 10 mV with 0.4 V of gate drive at ss_0 (357 Mohm), so with the 8-unit MIM its time constant was about 43 us, a quarter of a period. The enabled plate swung from -0.04 to +0.28 V with its node, and its mean level moved at subthreshold currents. Code 0x08b at ss and 27 C ran periods of 151, 335, 374 and then 375 us, and code 0x08f at ss_0 ran 695, 1179, 1232 and 1233 us and had not settled after 5 ms. With the switches at l = 0.8 (1.5 nA at 10 mV) code 0x08b ran 488.7 us from its first period.
- A disabled plate that starts at the wrong level is driven below VSS and creeps back through its switch. With the switches at l = 0.8, no pins, and the odd nodes started at VIN, the fastest code at ss_0 ran periods of 297, 259, 245, 240 and 237 us and was still moving after 2.5 ms. With the pins it ran 278 us and then 275.6 us within 0.1%.

With the present ring, every code of the sweeps below settled to within 1% from its second period.

The case that first showed the fault was run again on the whole circuit with the present ring (`make mismatch-records`, settling run, ss process at 27 C, extracted core, from rest). Codes 139 and 140 of the old word have no counterpart in the 11-bit word, so the run takes the code that the search picks there and the next slower one:

| Code | Periods from rest (us) | Settled clock (kHz) |
|---|---|---|
| 148 | 198 from the first period on, 18 periods | 5.043 |
| 147 | 202 from the first period on, 18 periods | 4.941 |

On the old ring the same run gave 21, 26, 170, 276, 288, 284 and then 283 us for code 139 (3.536 kHz settled) and settled at 4.708 kHz for code 140, which is the design review's case.

### Mismatch at ss_0

`make mismatch-records` runs the clock bench on 30 mismatch samples at ss_0 (seeds 1 to 30, extracted core), each with its own search at 0.40 V, and keeps every sample, misses included. Every probe and the main run are read from settled periods.

| Samples | Met | Codes | Trimmed clock (kHz) | Settled periods in the main run | Overlap | Worst dead time |
|---|---|---|---|---|---|---|
| 30 | 30 | 10 to 13 | 4.896 to 5.118 | 6 or more | none | 0.95% of the period |

No sample trims to a code with a load unit on, because the fastest code at ss_0 (7.13 kHz on that ring) leaves the search in the drive field.

### Trim steps

On the ring alone, the drive field was swept at the load code that the field-by-field search reaches at each corner and 0.40 V (largest load whose fastest drive still reaches 5 kHz), together with the next load code at full drive. Every code settled within 1% from its second period.

| Corner | Load code | Chosen code and next slower (kHz) | Largest step between 4 and 6.25 kHz | Load step at full drive |
|---|---|---|---|---|
| ss_0 | 0 | drive 11 (5.038), drive 10 (4.809) | 1.061 (drive 8 to 9) | 1.95x (7.126 to 3.645 kHz) |
| tt_27 | 19 | drive 31 (5.007), drive 30 (4.935) | 1.026 (drive 20 to 21) | 1.046x (5.007 to 4.785 kHz) |
| ff_70 | 63 | drive 2 (5.186), drive 1 (4.477) | 1.191 (drive 0 to 1) | none, top load |

The whole circuit's trim records (`make records`, extracted core, settled probes) give the same picture. Among the codes whose clocks reach into 3.75 to 6.25 kHz, the largest ratio between a code and the next slower one is 1.085x at ss_0 (codes 6 to 5), 1.034x at tt_27 (625 to 624) and 1.190x at ff_70 (2017 to 2016). Where the drive field wraps into the next load the two fields overlap, and the search never lands between those codes, so that pair is not counted.

No step near 5 kHz exceeds 1.25x, and no finer leg is needed. The largest is the first drive step at ff_70, which is set by the 2-unit leg on the 8-unit base. The load step at ss_0 is bridged by the drive field, whose span (4.06x at ss_0) is larger than any load step.

Along every sweep drive 16 (the 32-unit leg alone) runs slightly slower than drive 15 (30 units): 0.989x at ss_0, 0.996x at tt_27 and 0.974x at ff_70. The field is therefore not strictly monotonic at its middle code. At ss_0 this falls at 5.7 kHz, near the target, but it moves the search by one code at most.

### Disabled drive legs

The tables of this section and the two that follow were made on the first circuit (10-bit word, 5-unit base, enables at l = 0.15, no plate capacitances), with `tables/spread.py`. They are kept until they are rerun on the present circuit.

A disabled leg conducts 2.6% of an enabled leg at ff_70 (leg table above). To see what this costs the word, the drive field was swept at the top load code (load 63, TRIM4..TRIM9 set) twice: with the ring as drawn, and with a copy of the stage in which the enable of every disabled leg is removed, which leaves that leg open. The second sweep is the bound that an ideal super cut-off could reach, and its copy of the stage is written into the run folder only. Drive 15 has no disabled leg, so there the two decks are the same circuit. Their difference there (0.04% at ff_70 and 0.40 V) and the scatter of the ss_0 sweep show a resolution of about 0.1%. Reproduced by `python3 tables/spread.py --legs --corners ff_70 ss_0` at 0.40 V, and with `--corners ff_70 --supply 0.6` at 0.60 V.

<!-- legs begin -->
| Drive code at ff_70 | f as drawn (kHz) | Step | f, disabled enables open (kHz) | Step | Drawn / open |
|---|---|---|---|---|---|
| 0 | 4.018 |  | 3.924 |  | 1.0239 |
| 1 | 4.624 | 1.151 | 4.539 | 1.157 | 1.0187 |
| 2 | 5.223 | 1.130 | 5.143 | 1.133 | 1.0155 |
| 3 | 5.848 | 1.120 | 5.785 | 1.125 | 1.0110 |
| 4 | 6.43 | 1.099 | 6.361 | 1.100 | 1.0109 |
| 5 | 7.038 | 1.095 | 6.978 | 1.097 | 1.0087 |
| 6 | 7.625 | 1.083 | 7.567 | 1.085 | 1.0077 |
| 7 | 8.216 | 1.077 | 8.172 | 1.080 | 1.0054 |
| 8 | 8.729 | 1.062 | 8.69 | 1.063 | 1.0045 |
| 9 | 9.308 | 1.066 | 9.28 | 1.068 | 1.0030 |
| 10 | 9.851 | 1.058 | 9.821 | 1.058 | 1.0030 |
| 11 | 10.41 | 1.056 | 10.39 | 1.058 | 1.0014 |
| 12 | 10.91 | 1.049 | 10.89 | 1.048 | 1.0019 |
| 13 | 11.45 | 1.049 | 11.44 | 1.050 | 1.0009 |
| 14 | 11.96 | 1.045 | 11.95 | 1.044 | 1.0011 |
| 15 | 12.48 | 1.043 | 12.48 | 1.045 | 0.9996 |

At ff_70, 0.40 V and load 63 the drive field spans 3.105x as drawn and 3.181x with the disabled enables open (-2.37%). Drive 0 runs +2.39% against the open bound, and the largest change of one step is 0.50% (code 0 to 1).

| Drive code at ss_0 | f as drawn (kHz) | Step | f, disabled enables open (kHz) | Step | Drawn / open |
|---|---|---|---|---|---|
| 0 | 0.03366 |  | 0.03366 |  | 1.0001 |
| 1 | 0.03872 | 1.150 | 0.03872 | 1.150 | 1.0002 |
| 2 | 0.04286 | 1.107 | 0.04283 | 1.106 | 1.0007 |
| 3 | 0.04747 | 1.108 | 0.04744 | 1.108 | 1.0006 |
| 4 | 0.05313 | 1.119 | 0.05308 | 1.119 | 1.0010 |
| 5 | 0.05725 | 1.077 | 0.05724 | 1.078 | 1.0002 |
| 6 | 0.06061 | 1.059 | 0.06059 | 1.059 | 1.0004 |
| 7 | 0.06441 | 1.063 | 0.0644 | 1.063 | 1.0001 |
| 8 | 0.07052 | 1.095 | 0.07052 | 1.095 | 1.0000 |
| 9 | 0.07388 | 1.048 | 0.0739 | 1.048 | 0.9998 |
| 10 | 0.07658 | 1.037 | 0.07655 | 1.036 | 1.0004 |
| 11 | 0.07965 | 1.040 | 0.07965 | 1.041 | 0.9999 |
| 12 | 0.08347 | 1.048 | 0.08348 | 1.048 | 0.9999 |
| 13 | 0.08626 | 1.033 | 0.08623 | 1.033 | 1.0003 |
| 14 | 0.08846 | 1.025 | 0.08845 | 1.026 | 1.0000 |
| 15 | 0.09101 | 1.029 | 0.09101 | 1.029 | 1.0000 |

At ss_0, 0.40 V and load 63 the drive field spans 2.703x as drawn and 2.703x with the disabled enables open (-0.01%). Drive 0 runs +0.01% against the open bound, and the largest change of one step is 0.07% (code 4 to 5).
<!-- legs end -->

<!-- legs_060 begin -->
| Drive code at ff_70 | f as drawn (kHz) | Step | f, disabled enables open (kHz) | Step | Drawn / open |
|---|---|---|---|---|---|
| 0 | 3.91 |  | 3.797 |  | 1.0296 |
| 1 | 4.394 | 1.124 | 4.304 | 1.133 | 1.0210 |
| 2 | 4.851 | 1.104 | 4.762 | 1.107 | 1.0186 |
| 3 | 5.266 | 1.086 | 5.196 | 1.091 | 1.0135 |
| 4 | 5.601 | 1.064 | 5.538 | 1.066 | 1.0113 |
| 5 | 5.912 | 1.056 | 5.857 | 1.058 | 1.0095 |
| 6 | 6.178 | 1.045 | 6.124 | 1.046 | 1.0088 |
| 7 | 6.428 | 1.040 | 6.397 | 1.045 | 1.0048 |
| 8 | 6.664 | 1.037 | 6.632 | 1.037 | 1.0049 |
| 9 | 6.935 | 1.041 | 6.916 | 1.043 | 1.0028 |
| 10 | 7.223 | 1.042 | 7.202 | 1.041 | 1.0030 |
| 11 | 7.526 | 1.042 | 7.52 | 1.044 | 1.0008 |
| 12 | 7.824 | 1.040 | 7.802 | 1.037 | 1.0029 |
| 13 | 8.141 | 1.041 | 8.116 | 1.040 | 1.0031 |
| 14 | 8.433 | 1.036 | 8.433 | 1.039 | 1.0000 |
| 15 | 8.763 | 1.039 | 8.763 | 1.039 | 1.0000 |

At ff_70, 0.60 V and load 63 the drive field spans 2.241x as drawn and 2.308x with the disabled enables open (-2.88%). Drive 0 runs +2.96% against the open bound, and the largest change of one step is 0.84% (code 0 to 1).
<!-- legs_060 end -->

We conclude:

- At ff_70 the leg current raises the slowest code (drive 0) by 2.4% at 0.40 V and 3.0% at 0.60 V, and narrows the span of the drive field by the same amount. No step moves by more than 0.5% at 0.40 V or 0.8% at 0.60 V. Every step at ff_70 lies between 1.036x and 1.157x in both sweeps, so the field keeps its order and opens no gap.
- At ss_0 the effect is 0.01% on drive 0 and 0.07% on a step, within the resolution.
- The fastest code has every leg enabled and is not affected. The slowest code at ff_70 runs at 4.02 kHz as drawn against 3.92 kHz for the bound (0.40 V), and at 3.91 against 3.80 kHz (0.60 V), well under the 5.5 kHz that the coverage of 5 kHz allows.
- The leg current therefore changes neither the range nor any step by more than a few percent, and the legs stay at zero gate drive of their enables. The crossings of the previous section were not swept, but at ff_70_rchigh the slowest code (3.09 kHz) is lower still.

### Simulator floors

The ring alone at ss_0 and 0.40 V, at the fastest code and at the code that the whole-circuit clock bench chose at ss_0, with the project floors and with all three one decade lower. Reproduced by `python3 tables/spread.py --floors 0x001`.

<!-- floors begin -->
| Floors (gmin, abstol, chgtol) | ss_0 fastest code 0x00f (kHz) | ss_0 trimmed code 0x001 (kHz) |
|---|---|---|
| 1e-15, 1e-15, 1e-17 (project) | 12.570 | 5.018 |
| 1e-16, 1e-16, 1e-18 | 12.568 | 5.018 |

One decade tighter floors move the frequency by 0.01% at the fastest code and 0.01% at the trimmed code.
<!-- floors end -->

### Trimmed clock and mismatch

The trimmed clock of the whole circuit comes from the clock bench (`python3 benches/bench.py clock --corner C`), which searches the word in the same ngspice process as its main run. The bench sets the trim pins with `alter` and never resets the circuit, so a mismatch sample keeps its devices through the whole search. It reads one device's mismatch offset before the search and after the main run, and fails when the two differ. Mismatch samples are the sign-off runs of the clock_trimmed_mismatch row, 10 samples at each corner.

Every probe and the main run read the clock from settled periods (the last four or more whole periods within 1% of their mean). The search runs at 0.40 V, and at 0.60 V the bench moves the input after it, as a die keeps its word. It then also searches at 0.60 V, which gives the clock_0v60 row, the range's reach there.

| Supply | Corner | Code | f (kHz) | Fastest code (kHz) | Slowest code (kHz) | Mismatch samples (kHz) |
|---|---|---|---|---|---|---|
| 0.40 V | ss_0 | 10 | 4.97 | 6.99 | under 0.5 | 4.90 to 5.06 |
| 0.40 V | tt_27 | 603 | 4.97 | 91.4 | under 0.5 | 4.96 to 5.02 |
| 0.40 V | ff_70 | 2018 | 5.23 | 1055 | 3.81 | 5.07 to 5.30 |
| 0.60 V, word of 0.40 V | ss_0 | 10 | 8.60 | 11.01 | under 0.5 | |
| 0.60 V, word of 0.40 V | ff_70 | 2018 | 4.85 | 1270 | 3.68 | |
| 0.60 V, searched again | ss_0 | 52 | 5.00 | | | |
| 0.60 V, searched again | ff_70 | 2018 | 4.84 | | | |

All figures are from the clock and trim_range benches in the CI sign-off run of commit fc7785f, with the ring and the core extracted. "Under 0.5" means fewer than four settled periods in 4 ms. Mismatch samples are 10 a corner, each with its own search.

At ss_0 the fastest code (6.99 kHz) leaves the search in the drive field at load 0. On the schematic ring, before it was drawn, codes 9 to 13 ran 4.58, 4.81, 5.04, 5.22 and 5.42 kHz, and code 16 (5.70 kHz) ran slower than code 15 (5.76 kHz), the one step of the drive field that goes the wrong way (`make records`, trim record at ss_0, extracted core).

`tables/spread.py --trim` holds a longer sweep of the ring alone (trimmed code at both supplies, and mismatch samples with their own searches). Its table goes between the markers below. It was not run for this note.

<!-- trim begin -->
<!-- trim end -->

## Limits and open points

- The switching point of a stage is where the PMOS current meets the footer current. At ff_70 the lvt PMOS is strong, the point moves close to VIN, and the ring nodes swing about 0.1 to 0.4 V at the slow codes. The output interface resolves this, but the ring alone is faster at ff_70 than its footer current suggests.
- The range is set by node load as much as by drive. The load field holds about 10 pF of MIM over the five nodes, and the plate capacitances are most of a node's load at the fastest code.
- The PMOS leakage sets the weakest code at ff_70 and 0.60 V. Six mismatch samples (seeds 1 to 6) of the slowest code there settled at 3.42 to 3.75 kHz, but a w = 0.84 PMOS stalled the nominal ring, so the stage PMOS must not grow.
- At ff_70 and 0.60 V with drive 0 and no load (code 0x000 of the first circuit) the ring runs at about 700 kHz with its nodes swinging only between 0.43 and 0.59 V, and CLK stays high. The search at ff_70 never ends there, but a probe of that code sees no clock.
- At the crossings (ss_70, ff_0, ss_0_rclow, ff_70_rchigh) only the end codes of the ring alone were run.
- The extraction, and so every row, uses the kit's nominal capacitance figures at every corner. The section Layout shows the range at the high and low figures.
- At ff_70 and 0.60 V the whole-circuit clock bench trims to 4.85 kHz with a CLK duty of 0.67, against 0.52 at 0.40 V. The doubler's half periods are then unequal, which no row bounds yet.
- The drawn CLK route from the interface to the core carries 52 fF (28.2 fF of it inside the ring, most on the interface's stub up its 226 um cell), against about 17 fF in the schematic. At ss_0 the CLK inverter's edges are then slow enough to leave the plates' high times unequal (README). A CLK inverter of twice the width lost its clock in a mismatch sample at ss_0 and was not kept (failure notes).
