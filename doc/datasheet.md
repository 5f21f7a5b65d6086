# Badstep datasheet

Badstep is the cold-start charge pump of a battery-free radio tag on SKY130. It runs from a thermoelectric generator (TEG) alone and doubles its output. From 0.40 V it holds at least 0.66 V into 470 pF and 10 nA, enough to wake the tag's main boost converter. It needs no bias current, reference, reset or clock from outside.

A ring of five dynamic leakage-suppression (DLS) inverters makes a clock near 5 kHz, set by a static 11-bit trim word. A clock generator of static gates (cross-coupled NAND latch and tapered drivers) turns it into two complementary plate phases with a both-low dead time. They drive the bottom plates of two 78 pF MIM flying capacitors, and a cross-coupled doubler moves the charge to VOUT. The doubler's NMOS pair sits in an isolated p-well at VIN, and its PMOS pair has each n-well tied to its gate.

Every figure below names the run that made it and the netlist it ran on. "Extracted" means the drawn ring and core, each from Magic's extraction (capacitance only), joined by the CLK wire that the macro's extraction gives. "Extracted core" marks records made before the ring was drawn, with the drawn core and the ring as a schematic with its plate and wire estimates. "Model" means model/badstep.py with its parameters from block runs of the netlist named.

## Pins

| Pin | Type | Description |
|---|---|---|
| VIN | supply in | TEG output, 0.40 to 0.60 V in operation |
| VOUT | supply out | pumped output, about 2 x VIN less the load's drop |
| VSS | ground | substrate and return |
| TRIM10 to TRIM5 | static input | load field of the trim word (a set bit adds load, slower clock) |
| TRIM4 to TRIM0 | static input | drive field of the trim word (a set bit adds footer drive, faster clock) |
| EN2 | static input | second stage enable, held at VIN (on) or VSS (off) like the trim word |
| VOUT2 | supply out | second stage's output with EN2 high, about VOUT + VIN less the load's drop |

EN2 and VOUT2 are ports of the macro's netlist (circuits/badstep.spice) and of the second stage, which is not drawn yet, so the drawn macro does not carry them at its edge. With EN2 low VOUT is the output and VOUT2 is not driven. With EN2 high the load sits on VOUT2 and VOUT only passes the charge on. The clock (CLK) and the plates (PH1, PH2) are internal. CLK is the one signal between the ring and the core inside the macro. Every pin is labelled on metal at the macro's edge, ready for a router: VIN, VSS and TRIM0 to TRIM10 on met3 at the left edge, VOUT on met4 at the top edge.

## Trim word

The word is TRIM10 to TRIM0 read as a binary number, with TRIM10 the most significant bit. A 1 is a pin tied to VIN and a 0 a pin tied to VSS.

- The load field switches binary MIM units (about 32 fF per unit) onto every ring node. Each unit hangs on its own lvt NMOS switch at the bottom plate, and a disabled unit's plate is held at its node, so the ring settles within its first periods from rest at every code.
- The drive field enables binary footer legs of native devices (2, 4, 8, 16 and 32 units) beside a base of 8 units in every stage.
- Code 31 (drive 31, load 0) is the fastest clock and code 2016 (load 63, drive 0) the slowest.

The word is set once on each die, by straps to VIN or VSS (metal option or fuse), and is never changed in the field. The code is found by a successive-approximation search on the clock, field by field from the fastest code, as `benches/trim.py` does on the testbench: the load field from its most significant bit, then the drive field. The testbench drives each pin through 10 kohm from a static source.

| Corner | Code searched at the corner's own temperature | Trimmed clock (kHz) | Fastest code (kHz) | Slowest code (kHz) | Largest step near 5 kHz |
|---|---|---|---|---|---|
| ss_0 | 10 | 4.97 | 6.99 | under 0.5 | 1.085x |
| tt_27 | 603 | 4.97 | 91.4 | under 0.5 | 1.034x |
| ff_70 | 2018 | 5.23 | 1055 | 3.81 | 1.190x |

Codes, trimmed clocks and range ends are from the CI sign-off run of commit fc7785f (clock and trim_range benches, extracted, settled readings). The clock bench searches the word at 0.40 V and the corner's own temperature, as the specification's trim range allows, so the codes at ss_0 and ff_70 are not the words of a die trimmed at 27 C, whose words and clocks are given under Temperature. "Under 0.5" means fewer than four settled periods in 4 ms. The steps are the largest ratio between a code and the next slower one, among the codes whose clocks reach into 3.75 to 6.25 kHz, from `make records` (trim records, extracted core, settled probes of up to 4 ms), which were not repeated on the drawn ring. The clock is read only once the ring has settled, and from rest every code settles within its first periods (ring note).

A die keeps its word when its input moves. At 0.60 V the word searched at 0.40 V and the corner's temperature runs 8.60 kHz at ss_0 and 4.85 kHz at ff_70 (clock bench, same run), so the clock limits hold at the trim input only.

![Clock against trim code at the three corners](trim.png)

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage VIN | 0.40 | 0.40 | 0.60 | V |
| TEG source resistance | | 10 | | ohm |
| Load current | 0 | 10 | | nA |
| Load capacitance | | 470 | | pF |
| Temperature | 0 | 27 | 70 | C |

The corners are ss_0 (slow devices, 0 C, resistors and capacitors high), tt_27 and ff_70 (fast devices, 70 C, resistors and capacitors low), each at VIN 0.40 V unless stated. Start-up from 0.30 V is a stretch figure at tt_27.

## Electrical characteristics

At VIN 0.40 V, 470 pF, EN2 low, from the CI sign-off run of commit 9b14046 on the extracted ring and core beside the second stage's schematic. Each row runs on the word searched at 0.40 V and the corner's own temperature (codes 10, 603 and 2018 in the clock rows), except the rows that name another search. The word searched at 27 C is the one that a die trimmed once keeps. Every row was met, and the run ended in SIGNOFF OPEN because one planted fault is listed as a miss (see the README).

| Parameter | Condition | ss_0 | tt_27 | ff_70 | Limit |
|---|---|---|---|---|---|
| Loaded output, least over a period (V) | 10 nA | 0.776 | 0.777 | 0.772 | at least 0.66 |
| Unloaded output over VIN | no load | 1.977 | 1.973 | 1.961 | at least 1.75 |
| Unloaded output over VIN, drawn macro extracted | no load | 1.977 | 1.971 | 1.961 | at least 1.75 |
| Start-up to 0.60 V (ms) | 470 pF alone, 10 us input step | 4.97 | 2.51 | 1.89 | at most 20 |
| Trimmed clock (kHz) | word searched at the corner's own temperature | 4.97 | 4.97 | 5.24 | 3.75 to 6.25 |
| Trimmed clock, 10 mismatch samples (kHz) | each word searched at the corner's own temperature | 4.90 to 5.06 | 4.96 to 5.02 | 5.07 to 5.31 | 3.75 to 6.25 |
| Clock, word searched at 27 C, own temperature (kHz) | 10 nA, from rest | 1.33 (0 C) | | 19.8 (70 C) | |
| Clock at VIN 0.60 V, word searched at 0.40 V (kHz) | | 8.60 | | 4.85 | |
| Clock that a search at VIN 0.60 V reaches (kHz) | | 5.01 | | 4.84 | 3.75 to 6.25 |
| Input current (nA) | no load | | 28.9 | | at most 40 |
| Start-up from 0.30 V to 0.45 V (ms) | stretch, word searched at 0.40 V | | 9.74 | | at most 20 |
| Loaded output, word searched at 27 C, own temperature (V) | 10 nA, from rest | 0.7490 (0 C) | | 0.7821 (70 C) | at least 0.66 (project row) |
| Start-up of that die to 0.60 V (ms) | 10 nA, from rest | 17.22 | | 0.62 | at most 20 (stretch) |
| Loaded output, model (V) | 10 nA | 0.7761 | 0.7778 | 0.7667 | |
| Model against transistors (mV) | 10 nA | 0.16 | 0.72 | 5.23 | at most 15 |
| Input current (nA) | 10 nA out | 35.1 | 48.4 | 674 | |
| Conversion efficiency (%) | 10 nA out | 55.4 | 40.2 | 2.9 | |

The model rows come from the model bench in the same run, which runs its own loaded transient at the code that its block runs found. The efficiency is the output power into the 10 nA load over the power drawn at VIN, both averaged over whole clock periods of the loaded bench's last 2 ms. About 29 nA of the input current at tt_27 is drawn with no load, as the no-load row shows. At ff_70 the doubler's load accounts for about 20 nA of the 674 nA, and the rest is leakage at 70 C, 67 nA of it from the idle second stage (607 nA in the CI run of commit fc7785f, before the second stage), which the run does not split further. The specification bounds the input current at tt_27 only. The idle second stage also loads VOUT with its flying capacitors and reservoir, so the start-up rows are 0.4 to 1.6 ms longer than in that run. The curves and records below were made before the second stage was added, on the circuit with one stage, except where a section names a later run.

## Output against load and input

![Model output against load current and input voltage](output.png)

The curves are the model (`make model-records`, which runs the model bench's block runs at 0.30 to 0.60 V with the code trimmed at 0.40 V, then `model/sweeps.py`, extracted core). The records were made on the code of commit a7d34c5. Its tt_27 and ff_70 parameter runs started on commit 5f573d8, whose model bench differs only in a longer clock window that those runs did not need. At 10 nA and 0.40 V the model sits within a few millivolts of the transistors (model rows above). Away from that point it was not checked against transistor runs on the present array and output pair.

- At tt_27 and ff_70 the output falls about 1.3 mV per nA and reaches 0.66 V near 83 nA (tt_27) and 89 nA (ff_70).
- At ss_0 the switches run in weak inversion, and their gate drive falls with the output, so the output folds over. The model holds 0.757 V at 20 nA and 0.700 V at 40 nA, and reaches 0.66 V at 47.5 nA.
- Below 0.40 V input the model gives 0.606 V (ss_0), 0.671 V (tt_27) and 0.668 V (ff_70) at 0.35 V and 10 nA, on the word trimmed at 0.40 V. At 0.30 V it gives 0.533 V (tt_27) and 0.565 V (ff_70), and finds no output above the input at ss_0.
- At 0.60 V the model gives 1.112 V (ff_70) to 1.181 V (ss_0) at 10 nA. The clock at the code trimmed at 0.40 V then runs at 4.8 to 7.7 kHz.

From the same records at tt_27, the loaded output against clock and flying capacitance is:

| Clock (kHz) | 2.50 | 3.76 | 5.01 | 7.51 | 10.0 |
|---|---|---|---|---|---|
| Loaded output (V) | 0.765 | 0.774 | 0.778 | 0.782 | 0.784 |

| Flying capacitance (pF) | 10 | 20 | 40 | 60 | 80 |
|---|---|---|---|---|---|
| Loaded output (V) | 0.662 | 0.724 | 0.758 | 0.771 | 0.777 |

At 5 kHz and room temperature the larger array adds only 19 mV against 40 pF. It is sized for the slow clock of a die trimmed at 27 C and run cold (see Temperature).

## Start-up

![Start-up into 470 pF alone, with a 66 Mohm load, and on a 50 ms input ramp](startup.png)

The load for the last two cases is a 66 Mohm resistor, which draws 10 nA at 0.66 V. Each run searches the trim code at the corner first and then starts from rest (`make records`, start-up records, extracted ring and core, on the code of commit fc7785f). The start-up of a die trimmed at 27 C, from rest into an ideal 10 nA sink, is in the temperature section.

| Case | ss_0 | tt_27 | ff_70 |
|---|---|---|---|
| 470 pF alone, 10 us input step: 0.60 V at (ms) | 4.53 | 2.29 | 1.61 |
| 66 Mohm load, 10 us input step: 0.60 V at (ms) | 4.92 | 2.39 | 1.62 |
| 66 Mohm load, TEG rising over 50 ms: 0.60 V at (ms) | 49.68 | 43.81 | 39.66 |
| 66 Mohm load: settled output (V) | 0.773 | 0.777 | 0.770 |

On the slow ramp the output reaches 0.60 V before the input reaches 0.40 V at every corner.

## Temperature

![Clock and loaded output from 0 to 70 C, each die on the word it was trimmed to at 27 C](temperature.png)

The word is set once on each die, at 27 C and 0.40 V input, by the search described under Trim word, and the die keeps it at every other temperature and input. The temperature run does the same on the testbench. It loads the whole circuit, searches the word at 27 C with the die's process models, moves the circuit to the temperature of the row and runs it from rest (10 us input step) into 470 pF and 10 nA. An ss die has the process, resistor and capacitor models of the ss_0 corner at every temperature, and likewise the tt and ff dies.

| Die (word) | Figure | 0 C | 27 C | 50 C | 70 C |
|---|---|---|---|---|---|
| ss (148) | Clock (kHz) | 1.33 | 4.99 | 12.6 | 25.2 |
| | Loaded output, least over a period (V) | 0.750 | 0.780 | 0.787 | 0.788 |
| | Start-up to 0.60 V from rest (ms) | 15.67 | 3.30 | 1.34 | 0.72 |
| tt (603) | Clock (kHz) | 1.43 | 4.97 | 11.9 | 22.6 |
| | Loaded output, least over a period (V) | 0.749 | 0.778 | 0.784 | 0.787 |
| | Start-up to 0.60 V from rest (ms) | 10.09 | 2.49 | 1.05 | 0.56 |
| ff (1918) | Clock (kHz) | 1.58 | 4.99 | 11.1 | 19.8 |
| | Loaded output, least over a period (V) | 0.746 | 0.774 | 0.781 | 0.783 |
| | Start-up to 0.60 V from rest (ms) | 8.20 | 2.22 | 0.96 | 0.54 |

The figures are from `make temperature-records` (12 runs, extracted ring and core), run on the code of commit fc7785f. Each run is 80 clock periods long at its own temperature, at a relative tolerance of 3e-4, and would be repeated at 240 periods if the output still moved by more than 1 mV over its last ten. None needed it, and every record ends with less than 1 uV of drift over its last ten periods. The start-up case carries the 10 nA load, unlike the start-up row of the electrical characteristics. At the crossing of an ss die with the low-capacitance MIM (ss_0_rclow) the die holds 0.739 V at 0 C and takes 20.3 ms to reach 0.60 V (one_trim bench outside signoff, design review X1).

The clock follows the natives' zero-bias current, so it runs 3.2 to 3.8 times slower at 0 C and 4.0 to 5.1 times faster at 70 C than at the trim temperature. The clock limits of 3.75 to 6.25 kHz therefore hold at 27 C only. The loaded output stays above 0.66 V on every die from 0 to 70 C, with the least margin at 0 C (0.746 V, ff die), and start-up takes at most 15.7 ms (ss die at 0 C).

### Input drop-out

When the TEG falls to 0 V the clock stops, and the output's charge flows back through the doubler to the dead input. The drop-out run searches the word at 27 C as above and moves the circuit to the corner's own temperature. It starts from the preset (flying capacitors at VIN, output at 0.79 V) with 470 pF and no load, runs 100 clock periods, then drops the TEG from 0.40 V to 0 V in 10 us and runs 20 ms more. Before the fall every output had settled to within 1.2 mV over its last ten periods.

| Figure | ss_0 | tt_27 | ff_70 |
|---|---|---|---|
| Word, searched at 27 C | 148 | 603 | 1918 |
| Clock before the fall (kHz) | 1.33 | 4.97 | 19.8 |
| Output at the fall (V) | 0.792 | 0.789 | 0.789 |
| Output 1 ms after the fall (V) | 0.656 | 0.598 | 0.496 |
| Output 5 ms after the fall (V) | 0.607 | 0.546 | 0.406 |
| Output 20 ms after the fall (V) | 0.563 | 0.497 | 0.245 |
| Reverse current out of VOUT, 0 to 0.5 ms (nA) | 108 | 158 | 246 |
| Reverse current out of VOUT, 4.5 to 5.5 ms (nA) | 2.97 | 3.04 | 6.83 |
| Current back into the TEG, 0 to 0.5 ms (nA) | 158 | 208 | 280 |
| Current back into the TEG, 4.5 to 5.5 ms (nA) | 3.34 | 3.25 | 6.85 |

The figures are from `make dropout-records` (extracted ring and core), run on the code of commit fc7785f. The reverse current is 470 pF times the output's fall over the window, divided by the window's length, and is positive while VOUT discharges. The current back into the TEG is the mean current through the TEG source from VIN into its positive terminal, positive when it flows back into the TEG. About half of the first millisecond's loss happens in the first 50 us, where the reverse current reaches 2.6 uA over 20 us (ff_70). Over the first 0.5 ms the TEG takes more than the output gives, because the flying nodes and VIN discharge into it as well, and from 4.5 to 5.5 ms the two agree within 0.4 nA.

Charge stored on VOUT therefore does not carry a load through a drop-out of the input. With no load at all, the output is below 0.66 V within 1 ms of the fall at every corner, and its charge goes back into the TEG.

## Model

model/badstep.py solves the doubler's charge balance at one corner:

- Open output: VIN + Vswing Cf / (Cf + Cp), where Cp is the rest of a flying node's capacitance.
- Charge per half period: each flying node is stepped through half a period. The recharging node starts under VIN by the open gap less the other node's excess, and the delivering node over VOUT by the gap less the other's deficit. Each switch's gate is the other flying node, so its drive is VOUT - VIN plus the deficit and the excess, and its current is its conductance at that drive times its measured drop law.
- Output resistance: the gap over 2 f times that charge. It equals 1/(2 f (Cf + Cp)) when both switches settle.
- Losses: the leakage and junction current of the high side, and the current drawn from VOUT while both plates are low, times the dead time and f. Both grow steeply with VOUT - VIN (the high-side loss at ff_70 rises 2.6 times from 0.30 to 0.40 V of lead, and 36 times from 0.45 to 0.60 V), so they are fitted in log at three leads.
- VOUT = open output less the output resistance times (load + losses), solved by fixed point. The least output is that less half the ripple, where the ripple follows the delivered charge over the half period against the load.

With EN2 high the model chains two such stages (`badstep.solve_chain`). VOUT2 is VOUT plus the second stage's open output lift, less its output resistance times the load and its losses, and the first stage carries the second stage's input current: the load, the second stage's high-side loss, and what its input pair's wells draw from VOUT. The second stage's parameters come from its own block run at the corner, frozen like the core's with its input held at 2 VIN - 50 mV. The VOUT2 bench (`benches/vout2.py`) makes both block runs, then reads the clock, both plate swings and both mean dead times from the last 2 ms of its run from rest, and prints the model's VOUT2 beside the transistors'.

The model bench (`benches/model_bench.py`) measures every parameter at the corner it runs at. The trim search, the clock, the plate swing and the mean dead time come from the ring and core with VOUT held by a source. The leakage, dead-time current, switch conductances and drop laws come from the core frozen with a static clock and forced flying nodes at leads of 0.75, 0.875 and 1.0 x VIN. The capacitances come from AC runs. The bench then runs the loaded transient of the whole circuit at the same code and prints the error.

| Parameter (model bench, CI sign-off run of commit 9b14046) | ss_0 | tt_27 | ff_70 |
|---|---|---|---|
| Clock (kHz) | 4.97 | 4.97 | 5.24 |
| Mean dead time (ns) | 1681 | 268 | 64 |
| Cf, Cp (pF) | 91.6, 1.17 | 82.0, 1.20 | 73.0, 1.17 |
| Output resistance at 10 nA (Mohm) | 1.41 | 1.21 | 1.29 |
| Settled share of the charge | 0.77 | 1.00 | 1.00 |
| High-side loss at the solved output (nA) | 0.004 | 0.12 | 6.60 |
| Dead-time loss (nA) | 1.70 | 2.54 | 2.63 |

The capacitances are read at 100 Hz. Until commit 36d8fc8 they were read at 10 kHz, where at ss_0 the clock generator's final PMOS in series with the plate took 14% off the flying capacitance (78.4 against 91.6 pF, failure notes).

The VOUT2 bench's chained model, on both stages' block runs in the same bench (CI run of commit 9b14046, 10 nA on VOUT2):

| Figure | ss_0 | tt_27 | ff_70 | tt_27, 0.30 V |
|---|---|---|---|---|
| Clock of the die on its 27 C word (kHz) | 1.33 | 4.97 | 19.8 | 1.69 |
| First and second stage output resistance (Mohm) | 4.17, 4.18 | 1.21, 1.21 | 0.34, 0.34 | 5.64, 5.64 |
| Current the second stage draws from VOUT (nA) | 10.0 | 10.1 | 16.9 | 10.1 |
| VOUT2, model and transistors (V) | 1.1003, 1.0999 | 1.1561, 1.1566 | 1.1628, 1.1656 | 0.7698, 0.7756 |

## Second stage

With EN2 high the second stage follows the first stage's plates and lifts VOUT by about one more VIN to VOUT2, and the load sits on VOUT2. VOUT then only passes charge between the stages, through an internal 19.6 pF reservoir. The figures below are `make stage2-records` (benches/vout2.py) on the circuit of commit 9b14046, each a run from rest on the word searched at 27 C and 0.40 V on the corner's process, at the corner's own temperature and input, with the chained model's VOUT2 from block runs in the same bench. The second stage is its schematic with estimated parasitics.

VOUT2 into 470 pF and a current sink, least over the last period (V), transistors and model:

| Load (nA) | 0 | 5 | 10 | 20 | 30 | 40 |
|---|---|---|---|---|---|---|
| tt_27, 0.40 V | 1.179, 1.180 | 1.168, 1.168 | 1.157, 1.156 | 1.133, 1.132 | 1.110, 1.108 | 1.085, 1.082 |
| ss_0, 0.40 V | 1.182, 1.183 | 1.143, 1.143 | 1.100, 1.100 | 0.966, 0.977 | folds | folds |
| tt_27, 0.30 V | 0.880, 0.881 | 0.837, 0.836 | 0.776, 0.770 | 0.483, none | folds | folds |

- At tt_27 and 0.40 V VOUT2 falls about 2.3 mV per nA, and the model follows within 3.1 mV to 40 nA.
- At ss_0 the first stage folds between 20 and 30 nA, as it does alone, and the model follows it to 20 nA within 11 mV. "Folds" marks a run in which VOUT2 fell under VOUT, so the run ended at its first check with VOUT2 near or under zero, pulled there by the ideal sink.
- At 0.30 V the model finds no output above the input from about 15 nA, while the transistors still give 0.483 V at 20 nA. The model's first stage folds early at low inputs (Output against load and input).
- The run from rest at tt_27 and 0.30 V crosses 0.66 V after 32.3 ms into 10 nA (16.9 ms unloaded).

| VOUT2 at 10 nA, 0.30 V, word searched at 0.40 V and 27 C | ss_0 | tt_27 | ff_70 |
|---|---|---|---|
| Clock (kHz) | under 0.75 | 1.69 | 9.97 |
| VOUT2 (V) | not finished (miss) | 0.776 | 0.851 |

At ss_0 and 0.30 V the clock on the 27 C word is under 0.75 kHz, and the run from rest was stopped after 65 CPU minutes before its first check at 196 ms (failure notes). The record keeps that as a miss. Unloaded at 0.60 V input VOUT2 reaches 1.769 V (ss_0), 1.756 V (tt_27) and 1.706 V (ff_70), under the 1.8 V rating of the devices. The doubler note gives the junction biases of the second doubler.

The no-load input current at tt_27 is 28.9 nA with EN2 low and 44.6 nA with EN2 high and VOUT2 unloaded (noload bench, CI run of commit 9b14046).

## Layout

![Macro layout: whole macro, and the ring's interface with its first stage](macro.png)

The single-stage macro is drawn: the core (clock generator, doubler and capacitor array) on top and the ring below it, joined by CLK, VIN and VSS. The second stage is not drawn yet. Its floorplan, the matching of each block and the extracted capacitances are described in the layout and ring notes.

| Cell | Size (um) | Area (um2) | Extracted wiring (fF) |
|---|---|---|---|
| badstep (macro) | 376 x 947 | 356288 | 13765 |
| badstep_core | 376 x 443 | 166826 | 10365 |
| badstep_ring | 210 x 501 | 104352 | 3356 |

Areas and wiring are signoff's figures in the CI run of commit fc7785f (badstep_macro, badstep_core and badstep_ring configurations).

## Limitations

- The vertical bipolars that the kit's MOS models leave out are not simulated in any sign-off run. The NMOS pair's vertical NPN is kept off by design, because its p-well sits at VIN with the deep n-well (finding R10). The PMOS pair's vertical PNPs were run in the doubler block testbench at ff_70 alone: they cost 0.5 mV of loaded output at 0.40 V, and 9.9 mV of output, 0.021 of unloaded ratio and 7.9 nA of no-load input current at 0.60 V (finding R11). With the PNPs scaled by junction perimeter, the bound that run gives, the unloaded ratio at ff_70 and 0.60 V is 1.776 against the limit of 1.75. That block run used the earlier 40 pF array and the 3/2 output pair and was not repeated. The PMOS junction areas are unchanged, and the whole circuit on the present extracted core gives an unloaded ratio of 1.868 at ff_70 and 0.60 V without the PNPs (unloaded bench outside signoff, word searched at 0.40 V).
- The extraction uses the kit's nominal capacitance figures at every corner. With the drawn ring extracted at the kit's high figures the fastest code at ss_0 runs 6.09 kHz against 7.00 kHz, still 21.9% above the 5.5 kHz that the trim range needs (ring note).
- The deep n-well junction of the doubler's NMOS pair has no device in the kit's extraction. The benches add it as the kit's ps2dn diode between VSS and VIN, and the macro's LVS does not see it. The second doubler's deep n-well, on VOUT, is the same diode in the second stage's schematic.
- The model is judged at 10 nA and 0.40 V. Near the ss_0 knee (above about 15 nA) and below 0.40 V input it was checked against single transistor runs only, as stated above.
- Mismatch was run on the clock bench alone, 10 samples at each corner in the sign-off run and 30 at ss_0 in `make mismatch-records` (4.90 to 5.12 kHz, all met). The output rows ran at nominal devices.
- ngspice transients carry no device noise, so the ripple and clock figures are noiseless.
- Every row of the four sign-off configurations is met in the CI run of commit 9b14046. signoff/pending lists the planted fault pulldown_width, which the drawn ring does not see, and the second stage's layout, which is not drawn yet. The second stage's figures are from its schematic with the first array's extracted parasitics standing in for its own.
- The idle second stage draws 67 nA more at ff_70 and 1 nA more at tt_27, and lengthens the start-up from rest by up to 1.6 ms (ss_0, die trimmed at 27 C). With EN2 high the no-load current at tt_27 is 44.6 nA.
- The drawn CLK route carries 52 fF. At ss_0 its slow edges leave PH1 high 57.3% and PH2 41.1% of the period, with a ring-to-plate delay of 15.9%, and in one mismatch sample the both-low dead time reaches 1.07% of the period, over the 1% that the design plan budgets (README). No row bounds these, and every output row is met with them.
- The input current is bounded at tt_27 only. At ff_70 it is 674 nA at 10 nA out, and the TEG must supply that at 0.40 V.
- The IP is signed off at ss_0, tt_27 and ff_70 only, and the kit's skewed corners (fs and sf) are outside them. At the fs corner the ring was seen to give no clock that the clock generator resolves, at 27 C and at 70 C (whole-circuit runs from rest outside signoff, not kept as records). A die there cannot be trimmed, and the pump does not start. The sf corner was not run.
