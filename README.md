# Badstep

Badstep is the cold-start charge pump of a battery-free radio tag, on SKY130. From a 0.40 V thermoelectric input it holds at least 0.66 V at 10 nA, enough to wake the tag's main boost converter. It needs no bias current, reference or reset, and runs from its input alone.

A ring of dynamic leakage-suppression (DLS) inverters makes a clock near 5 kHz, set by an 11-bit static trim word. A clock generator of static gates turns it into two complementary phases with a both-low dead time and drives the bottom plates of two 78 pF MIM flying capacitors. A cross-coupled doubler moves their charge to the output. The doubler's switches run on about 0.4 V of gate drive, so their wells are biased: the PMOS pair is dynamic-threshold, and the NMOS pair sits in an isolated p-well at VIN.

A second pump stage makes the same macro usable from a cooler TEG. With the static pin EN2 high, a second pair of plate drivers follows the first stage's plates, and a second doubler with its own 78 pF arrays lifts VOUT by about one more VIN to VOUT2, where the load then sits. From 0.30 V it holds VOUT2 above 0.66 V into 10 nA at tt_27, where one stage reaches only 0.59 V unloaded. With EN2 low a header cuts the second drivers' supply, their NMOS hold both second plates low, and every row of the specification is judged on VOUT as before. The second stage is simulated as a schematic with its wire and plate estimates and is not drawn yet.

A die is trimmed once, at 27 C and 0.40 V input, and keeps its word. Its clock then runs 3.2 to 3.8 times slower at 0 C, and the flying capacitors and the output PMOS pair are sized so that a slow die still starts from rest and holds its output there.

The single-stage macro is drawn. The core (clock generator, doubler and capacitor array) and the ring (five identical stages, five identical load fields and their interface) are each drawn by a short gdstk script, and a third script assembles them into the macro badstep with every pin on metal at its edge. Each block and the drawn macro are signed off extracted, with zero DRC errors and an LVS match, and every row of the specification simulates both blocks extracted beside the second stage's schematic. The drawn macro holds the ring and the core (circuits/badstep_drawn.spice is its LVS netlist), and EN2 and VOUT2 join its edge when the second stage is drawn.

```
 TEG 0.40 V --10 ohm--+-- VIN ---------------------------------------------+
                      |                                                    |
                 +----v------+  CLK   +------------+ PH1,PH2 +-------------v--+  VOUT (EN2 low:
 TRIM0..TRIM10 ->| ring      |------->| clockgen   |----+--->| caparray       |--+-- 470 pF || 10 nA)
                 | 5 DLS     |        | NAND latch |    |    | 2 x 78 pF MIM  |  |
                 | stages    |        | + drivers  |    |    | doubler        |  |
                 +-----------+        +------------+    |    +----------------+  |
                 badstep_ring         \__________ badstep_core ____________/      |
                                                        |    +----------------+  |
                                           EN2 -------->+--->| 2nd drivers    |<-+  VOUT2 (EN2 high:
                                                             | 2 x 78 pF MIM  |-----+-- 470 pF || 10 nA)
                                                             | doubler        |
                                                             +----------------+
                                                             badstep_stage2 (schematic)
```

## Results

Every figure below was printed in the CI run of 2026-12-25 on a clean clone of commit 9b14046 (`.ci/run`, which calls `make test`), which took 1323 s. signoff/badstep_core.toml, signoff/badstep_ring.toml and signoff/badstep_macro.toml ended in SIGNOFF PASS. signoff/badstep.toml ended in SIGNOFF OPEN, with every row met and one planted fault (pulldown_width) on the pending list, because the drawn ring does not move with it (see Pending). The whole-circuit rows come from `signoff run signoff/badstep.toml`, which simulates the drawn ring and the drawn core, each extracted with its fingers merged (see the layout note), joined by the CLK wire of the macro's extraction, beside the second stage as a schematic with its wire estimates. signoff marks these rows "schematic" for that reason. The block rows come from the blocks' own configurations and the macro row from the drawn macro's extraction. All rows are at 0.40 V input unless noted, at the corners ss_0, tt_27 and ff_70. The kit's skewed corners (fs and sf) are outside the corners the IP is signed off on. At the fs corner the ring was seen to give no clock that the clock generator resolves, at 27 C and 70 C in whole-circuit runs from rest outside signoff, so a die there cannot be trimmed and the pump does not start. The sf corner was not run. The rows of the specification search the trim word at 0.40 V at their own corner, temperature included, because its trim range covers the spread over process, supply and temperature. Their words at ss_0 and ff_70 (codes 10 and 2018 in the clock rows) are therefore not the words of a die trimmed once at 27 C, whose clock at its own temperature the one-trim rows give. The one-trim and VOUT2 rows search the word at 27 C and 0.40 V on the corner's process, as a die is trimmed, and run the circuit at the corner's own temperature and input. Every clock figure is read from settled periods (the last four or more whole periods within 1% of their mean, the first period from rest never counted).

With EN2 low (every row of the specification, judged on VOUT):

| Figure | Limit | ss_0 | tt_27 | ff_70 | Netlist | Bench |
|---|---|---|---|---|---|---|
| Loaded output, 470 pF and 10 nA (V) | at least 0.66 | 0.776 | 0.777 | 0.772 | extracted ring and core | loaded |
| Unloaded output over VIN | at least 1.75 | 1.977 | 1.973 | 1.961 | extracted ring and core | unloaded |
| Unloaded output over VIN, drawn macro extracted | at least 1.75 (project row) | 1.977 | 1.971 | 1.961 | extracted macro, no second stage | macro |
| Unloaded output over VIN, core alone with a 5 kHz clock | at least 1.75 | 1.977 | 1.973 | 1.953 | extracted core | core |
| Start-up to 0.60 V (ms) | at most 20 | 4.97 | 2.51 | 1.89 | extracted ring and core | startup |
| Trimmed clock, word searched at the corner's own temperature (kHz; a die trimmed at 27 C: one-trim rows) | 3.75 to 6.25 | 4.97 | 4.97 | 5.24 | extracted ring and core | clock |
| Trimmed clock, 10 mismatch samples a corner, each word searched at the corner's own temperature (kHz) | 3.75 to 6.25 | 4.90 to 5.06 | 4.96 to 5.02 | 5.07 to 5.31 | extracted ring and core | clock |
| Loaded output of a die trimmed at 27 C, from rest at its own temperature (V) | at least 0.66 (project row) | 0.7490 | | 0.7821 | extracted ring and core | one_trim |
| Drift of that output over its last ten periods (mV) | within 1 (project row) | 0.30 | | 0.16 | extracted ring and core | one_trim |
| Clock of that die at its own temperature (kHz) | printed | 1.33 | | 19.8 | extracted ring and core | one_trim |
| Start-up of that die from rest to 0.60 V, 470 pF and 10 nA (ms, stretch) | at most 20 | 17.22 | | 0.62 | extracted ring and core | one_trim |
| Trim range: margin of the nearer end code about 5 kHz, 0.40 V and 0.60 V (%) | at least 10 | 39.9, 100 | 100, 100 | 23.8, 26.3 | extracted ring and core | trim_range |
| Fastest and slowest code, 0.40 V (kHz) | printed | 6.99, under 0.5 | 91.4, under 0.5 | 1055, 3.81 | extracted ring and core | trim_range |
| Trim range of the ring alone, CLK on the clock generator, 0.40 V and 0.60 V (%) | at least 10 (project row) | 40.0, 100 | 100, 100 | 23.8, 26.4 | extracted ring | ring_range |
| Clock at 0.60 V input, word searched at 0.40 V (kHz) | printed | 8.60 | | 4.85 | extracted ring and core | clock |
| Clock that a search at 0.60 V reaches (kHz) | 3.75 to 6.25 | 5.01 | | 4.84 | extracted ring and core | clock |
| No-load input current (nA) | at most 40 | | 28.9 | | extracted ring and core | noload |
| Plate overlap above mid-swing, every sample, and at 0.60 V on the 0.40 V word (us) | none (0) | 0 | 0 | 0 | extracted ring and core | clock |
| Both-low dead time, worst of nominal and samples (% of period) | at most 1 (plan) | 1.07 (a sample), 0.87 nominal | 0.13 | 0.04 | extracted ring and core | clock |
| PH1 and PH2 high time, nominal (% of period) | printed | 57.3, 41.1 | 49.2, 50.6 | 51.2, 48.8 | extracted ring and core | clock |
| Start-up from 0.30 V to 0.45 V on the 0.40 V word (ms, stretch) | at most 20 | | 9.74 | | extracted ring and core | startup |
| Loaded output from the model (V) | printed | 0.7761 | 0.7778 | 0.7667 | model, extracted ring and core | model |
| Model against transistors (mV) | within 15 | 0.16 | 0.72 | 5.23 | model, extracted ring and core | model |
| Input current at 10 nA out (nA) | printed | 35.1 | 48.4 | 674 | extracted ring and core | loaded |
| Conversion efficiency at 10 nA (%) | printed | 55.4 | 40.2 | 2.9 | extracted ring and core | loaded |
| Drawn macro area (um2) | reported | 356288 | | | layout | drc |
| Core and ring area (um2) | reported | 166826, 104352 | | | layout | drc |
| Wiring capacitance of the drawn macro, core and ring (fF) | reported | 13765, 10365, 3356 | | | extracted | pex |

With EN2 high, the load on VOUT2 (the project's rows of the second stage, each die on the word searched at 27 C, from rest):

| Figure | Limit | ss_0 | tt_27 | ff_70 | tt_27, 0.30 V | Bench |
|---|---|---|---|---|---|---|
| VOUT2 into 470 pF and 10 nA, least over the last period (V) | at least 0.95, and 0.66 at 0.30 V | 1.100 | 1.157 | 1.166 | 0.776 | vout2 |
| Drift of VOUT2 over the last 2 ms (mV) | within 1 | 0.48 | 0.38 | 0.33 | 0.49 | vout2 |
| Clock of that die at its own temperature and input (kHz) | printed | 1.33 | 4.97 | 19.8 | 1.69 | vout2 |
| VOUT at the same time, least over the last period (V) | printed | 0.739 | 0.758 | 0.759 | 0.522 | vout2 |
| Length of the run from rest, and VOUT2's crossing of 0.66 V in it (ms) | printed | 62.1, 20.2 | 15.5, 3.0 | 5.6, 0.69 | 77.3, 32.3 | vout2 |
| VOUT2 from the chained model (V) | printed | 1.1003 | 1.1561 | 1.1628 | 0.7698 | vout2 |
| Chained model against transistors (mV) | within 15 at 0.40 V | 0.36 | 0.43 | 2.84 | 5.78 | vout2 |
| Second plates' overlap above mid-swing, every sample, and at 0.60 V (us) | none (0) | 0 | 0 | 0 | | clock |
| Second plates' least dead time, nominal (us) | printed | 3.36 | 0.37 | 0.077 | | clock |
| No-load input current, VOUT2 unloaded (nA) | printed (stretch row at 40) | | 44.6 | | | noload |

The second stage runs as its schematic, with the first array's extracted parasitics standing in for its own, until it is drawn. The datasheet (doc/datasheet.md) holds the pins, the trim word, the operating conditions, the curves and the limitations. "Under 0.5" means that the slowest code showed fewer than four settled periods in 4 ms, which the trim_range row counts as below 5 kHz. The one-trim rows hold the coldest slow die and the hottest fast one. The drawn CLK route carries 52 fF, against about 17 fF in the schematic with its estimates, so at ss_0 the CLK inverter's slow edges leave the plates' high times unequal and the ring-to-plate delay at 15.9% of the period. The dead time exceeds the plan's 1% of the period in one of the ten mismatch samples at ss_0 (worst 1.07 (a sample), 0.87 nominal). No row bounds either, and the output rows are met with them. A CLK inverter of twice the width evened the plates but lost the clock in one mismatch sample at ss_0 (failure notes). The idle second stage loads VOUT with its flying capacitors and reservoir, which lengthens the start-up from rest (4.53 to 4.97 ms at ss_0, and 15.67 to 17.22 ms for a die trimmed at 27 C and run at 0 C, against the CI run of commit fc7785f without it), and its leakage raises the no-load current at tt_27 from 27.9 to 28.9 nA and the input current at 10 nA at ff_70 from 607 to 674 nA. At ff_70 the doubler's 10 nA load accounts for about 20 nA of that, and the rest is leakage at 70 C, which the run does not split between the blocks. The specification bounds the input current at tt_27 only. At 0.60 V and ff_70 the plate high times are 66.2% and 33.8%, following the CLK duty, and the second plates' least dead time is 17 ns. A die trimmed at ss_0 runs at 8.60 kHz when its input rises to 0.60 V, outside the 25% band that the clock rows hold at 0.40 V. Every drawn cell's DRC (KLayout and Magic) and LVS are clean, the core's planted layout fault and the ring's are caught by LVS, and the macro's configuration checks what the assembly draws between the blocks. The block notes in doc/ hold the block testbenches, the device tables, the ring's range over corners, supply and the crossings of the ranges, its layout and extracted capacitances, the second doubler's junctions, and the layout. `python3 benches/bench.py BENCH --corner CORNER` prints the figures of one bench at one corner.

## Set-up

Two commands set up a fresh machine and run the project:

```
make sim     # the whole circuit at tt_27 on the extracted ring and core: trim search, clock, then the loaded output
make test    # pytest, the layouts and their extraction, then signoff run on every configuration in signoff/
```

`make sim CORNER=ss_0` runs another corner, and `python3 benches/vout2.py --corner tt_27 --vdd 0.30` the second stage's bench at one corner and input. `make layout` writes build/gds/badstep_core.gds, badstep_ring.gds and badstep.gds, `make extract` extracts the three and merges their fingers, and `make layout-png` draws doc/layout.png and doc/macro.png. `make tables` writes the device tables (doc/tables.md), and `make spread` the ring's range over corners and supply (doc/ring.md). Each target first builds a virtual environment in build/venv from requirements.txt. CI runs `.ci/run`, which calls `make test` with an empty HOME.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with its shared library (libngspice) | every simulation; the benches drive it through ctypes |
| SKY130 under PDK_ROOT (sky130A) | device models, read from libs.tech/combined |
| signoff | the project's sign-off; it runs every bench at every corner and sample and judges each row |
| Python 3.11 with numpy and pytest | benches, measurements, tables and tests |
| gdstk, matplotlib and pillow (PyPI) | the layouts of the core, the ring and the macro, their pictures and the datasheet curves |
| Magic, netgen and KLayout | DRC, LVS and extraction, run by signoff |
| GNU make | the targets above |

Only a sign-off run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints after every run.

## Verification

- Badstep has no logic block: the trim word is a set of static pins, so there is no RTL, no OpenROAD flow and no logic fault.
- The model (model/badstep.py) and its bench (benches/model_bench.py) are described in the datasheet. `make model-records` writes the model's records against load, input, clock and flying capacitance into build/records.
- The one_trim bench searches the word at 27 C on the corner's process, moves the whole circuit to the corner's own temperature and runs it from rest into 470 pF and 10 nA for 80 clock periods (240 if the output still moves), at a relative tolerance of 3e-4. Its project rows hold the settled output, its drift over the last ten periods and, as a stretch, the start-up time, for the coldest slow die (ss_0) and the hottest fast one (ff_70).
- `make records` runs the datasheet's transistor records (clock against trim code with the largest step near 5 kHz, start-up cases, each die trimmed at 27 C from 0 to 70 C with `make temperature-records`, and the input drop-out at each corner with `make dropout-records`) and `make curves` draws doc/trim.png, doc/startup.png, doc/temperature.png and doc/output.png from whatever records exist. `make mismatch-records` runs the clock bench on 30 mismatch samples at ss_0 and the settling case at ss and 27 C (ring note).
- Six faults are planted by signoff in a copy of the project. tests/faults/stage2_plates_in_phase.patch feeds the P2B driver from PH1, as a copy of the P2A driver would, so both second plates move together. The second doubler then delivers nothing, and vout2_loaded fails at every corner (VOUT2 -0.46, -0.12 and 0.01 V at ss_0, tt_27 and ff_70 in the fault run of the CI run above). Three are in the ring's stage, each patching its netlist and the device table of its drawing alike, so the ring is drawn and extracted again and judged on the short trim_range bench: tests/faults/footer_leg_bypass.patch wires the 16-unit footer leg past its enable (caught at ff_70, slowest code 9.25 kHz), tests/faults/header_length.patch writes the native header at l = 9 instead of 0.9 (caught at ss_0 and ff_70), and tests/faults/pulldown_width.patch writes the DLS pull-down at 20 um instead of 2 um, which the drawn ring does not see. The two that are caught also move the trimmed clock, a parameter of the model, because the range no longer reaches 5 kHz there. Two are in layouts and LVS must refuse them: tests/faults/array_parity.patch breaks the capacitor array's checkerboard, and tests/faults/enable_trim_line.patch draws the 16-unit leg's enable on the 8-unit leg's trim line.
- The VOUT2 bench (benches/vout2.py) runs the model's block runs of both stages first, searches the word at 27 C and 0.40 V on the corner's process, enables the second stage and runs the whole circuit from rest into 470 pF and 10 nA on VOUT2 at the corner's own temperature and input. It halts after five slow time constants of the VOUT and 470 pF ladder, then every half of one, until VOUT2 moves by 0.5 mV or less over its last 2 ms (at most 25), and prints VOUT2, its drift and the chained model's VOUT2 with the clock and dead times of that run. `make stage2-records` runs it at 0.30 V at every corner, against load at 0.30 and 0.40 V at tt_27 and at 0.40 V at ss_0, and unloaded at 0.60 V, into build/records/vout2.csv, misses included.
- With EN2 low the second stage stays in every deck. Its flying nodes and VOUT2 start at VOUT's preset, and the clock bench's plate run enables it, so the second plates' overlap is judged on every clock run, mismatch samples included. The no-load bench runs a second time at the same word with EN2 high.
- `make ring-caps-records` extracts the drawn ring again with the kit's high- and low-capacitance styles and runs its range alone where each binds (design review R20, ring note).

## Pending

signoff/pending holds two entries. The first is the planted fault pulldown_width. It was caught by clock_trimmed on the first ring. On the drawn ring ten times the pull-down's gate moves the fastest code at ss_0 from 6.99 to 6.34 kHz and the slowest at ff_70 and 0.60 V from 3.68 to 3.60 kHz (fault run of the CI run of commit 9b14046, the ring drawn and extracted from the patched copy), inside the trim_range margin at every corner, because the plates and the node wiring outweigh the pull-down's gate and its stronger drive offsets the rest. The design is not weakened to catch it, so it stays planted as a listed miss, and header_length is the second ring fault that is caught. The second entry is the second stage's layout, which is not drawn yet: the stage runs in every bench as its schematic, and the drawn macro has no VOUT2 or EN2 pin. Every row of the specification and every project row is met. The stretch row iin2_noload prints 44.6 nA against 40 nA, which it does not gate.

The whole CI run of commit 9b14046 (`.ci/run` on a clean clone beside the shared files, 2026-12-25) took 1323 s on this machine's 8 cores, under the 30-minute aim. The whole-circuit rows took 1081 s and the four faults of signoff/badstep.toml 219 s, while the three small configurations ran beside them. The first run with the second stage (commit 36d8fc8) took 2257 s, and the time was found in the benches (failure notes, design review S4): the plate runs step by a fifth of the dead time that their main run showed, a probe skips the windows that a faster code already probed shows cannot hold three edges, a VOUT2 run is resumed rather than repeated and ends once its second stage has not lifted VOUT2, the longest rows are queued first, and the blocks' and the macro's configurations run beside the whole circuit's. No row, corner or sample was dropped. A second run on a clean clone of commit cf8a6b8, which added the documents and a fallback of the VOUT2 bench that no row reached, printed the same figures and verdicts and took 1265 s. The run time varied by about 200 s between runs of the same code before this change.
