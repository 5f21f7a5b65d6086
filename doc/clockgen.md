# Clock generator

The clock generator turns the ring's static clock (CLK) into two non-overlapping phases (PH1, PH2) and drives the bottom plates of the two flying capacitors with them. It is built entirely from static gates on VIN, using nfet_01v8_lvt and pfet_01v8_lvt. It has no DLS gates, bias or reset.

| Port | Direction | Function |
|---|---|---|
| VIN | supply | input rail, 0.40 to 0.60 V |
| VSS | supply | ground |
| CLK | in | static full-swing clock from the ring interface |
| PH1 | out | bottom plate of the first flying capacitor, high while CLK is high |
| PH2 | out | bottom plate of the second flying capacitor, high while CLK is low |

## Design

CLK passes through two inverters, which give the true and complement clocks and sharpen a slow ring edge. These clocks feed a cross-coupled NAND2 latch. Each NAND's second input is the other phase's final-stage gate (g1a, g1b), so the two predriver stages of each phase serve as the latch's delay chain. Three inversions lie between each NAND output and its plate, a predriver pair and the final inverter, so the both-high gap at the latch outputs appears as a both-low gap at the plates.

The plate load during an edge is light. The top plate is held only through a doubler switch of about 1 Mohm, so it follows the bottom plate, and the driver charges only the plate parasitics and the switch current. The final stage is therefore sized for on-resistance and leakage rather than for the flying capacitance (40 pF a side when it was sized, 78 pF now):

- The final PMOS is 50 fingers of 1 um at L = 0.6 um and conducts about 0.85 uA at ss_0. Against the switch current of 0.3 uA just after an edge, the high plate sits 27 mV below VIN at ss_0, and 4 mV below it at the end of the half period. The driver thus adds about 70 to 90 kohm, or 7 to 9%, to the switch's resistance at ss_0. Doubling the PMOS would halve this at about 3 nA more leakage at tt_27.
- The final NMOS is 24 fingers of 7 um at L = 0.35 um. Its leakage is negligible, so it is made strong to keep the falling plate fast.
- All PMOS use 1 um fingers. The kit's narrow-width bin gives them the best ratio of ss_0 drive to tt_27 leakage, and L = 0.6 um was the best trade between that ratio and gate charge.

Our device table, per um at |VGS| = |VDS| = 0.4 V with the simulator floors of the project's corners:

| Device | On at ss_0 | Off at tt_27 | Off at ff_70 |
|---|---|---|---|
| nfet_01v8_lvt, W = 7 um, L = 0.35 um | 8.7 nA | 0.62 pA | 14 pA |
| pfet_01v8_lvt, W = 1 um, L = 0.35 um | 124 nA | 1050 pA | 87 nA |
| pfet_01v8_lvt, W = 1 um, L = 0.6 um | 17 nA | 59 pA | 7.1 nA |
| pfet_01v8_lvt, W = 1 um, L = 1 um | 5.7 nA | 14 pA | 1.8 nA |

## Dead time

The dead time is the time both plates spend below mid-swing at each transition. It is set by the path from one phase's final-stage gate through the other NAND's series NMOS, its predrivers and its final PMOS, less the falling plate's own half edge. From ss_0 to ff_70 the PMOS drive rises about 90 times and the NMOS drive about 16 to 20 times. A dead time made of PMOS-limited stages therefore collapses at ff_70. We measured this with a plain two-inverter delay chain on the NAND outputs, which overlapped the plates by 19 ns at ff_70. The PMOS-limited stages in the dead-time path are made fast and the NMOS-limited ones set the length, with the series NMOS width of the NANDs as the trim. The dead time then stays positive at every corner while remaining under 1% of the period at ss_0. The width was 6 um until the core was drawn. On the extracted core the wiring of the NAND outputs (about 22 fF on qa against an estimate of 3 fF) took the ss_0 dead time to 1.01% of the period, and 1.10% in one mismatch sample, so the series NMOS went to 8 um. The block results below were run with 6 um and were not run again. The whole-circuit clock bench on the extracted core gives the figures of the sign-off run in the README.

## Results

Testbench: benches/blocks/clockgen_tran.sp. CLK comes from a 5 kHz pulse with 2 us edges through 10 kohm, and VIN through 10 ohm. Each plate carries a 40 pF cap_mim_m3_1 whose top plate returns to 0.4 V through 1 Mohm, and 1.2 pF of parasitic on both the bottom and the top plate. Figures are taken at 0.40 V in the second and third periods of a 600 us transient that starts from the CLK-low state. The testbench still carries the earlier 40 pF plates and was not run again with the 78 pF array. The dead time and overlap with the present array are the clock bench's figures on the extracted core (README). Delay runs from CLK at mid-swing to the plate at mid-swing, first for the plate that falls and then for the plate that rises after the dead time. A negative delay means the plate moved before CLK reached mid-swing, because the input trip point is far from mid-swing at ff_70.

| Corner | Delay, falling plate (us) | Delay, rising plate (us) | Rise 10-90% (us) | Fall 10-90% (us) | Dead time (us) | Dead time (% of 200 us) | Overlap (us) |
|---|---|---|---|---|---|---|---|
| ss_0 | 3.34 to 3.37 | 4.96 to 4.99 | 1.64 | 0.94 | 1.61 | 0.81 | 0 |
| tt_27 | 0.60 to 1.18 | 0.85 to 1.43 | 0.095 | 0.16 | 0.25 | 0.13 | 0 |
| ff_70 | -0.31 to 0.76 | -0.24 to 0.82 | 0.022 | 0.036 | 0.056 to 0.067 | 0.03 | 0 |
| ss_70 | 0.55 to 1.04 | 0.76 to 1.25 | 0.10 | 0.12 | 0.21 | 0.11 | 0 |
| ff_0 | 0.41 to 1.16 | 0.63 to 1.37 | 0.063 | 0.16 | 0.22 | 0.11 | 0 |

Ten mismatch samples (seeds 1 to 10) were run at ss_0 and ff_70:

| Corner | Dead time, least to most (us) | Largest delay (us) | Slowest edge (us) | Overlap (us) |
|---|---|---|---|---|
| ss_0 | 1.47 to 1.77 | 5.26 | 2.02 | 0 |
| ff_70 | 0.052 to 0.070 | 0.84 | 0.037 | 0 |

The spread of the dead time over the samples (0.30 us at ss_0, 0.018 us at ff_70) is smaller than its least value at both corners. At ss_0 with a 5 us CLK edge, the delays grow to 4.6 us and 6.2 us and the dead time does not change.

### Crossings and the 0.60 V input

The same testbench was run at the crossing corners of the kit script (ss_70, ff_0, ss_0_rclow, ff_70_rchigh) at 0.40 and 0.60 V, and at ss_0, tt_27 and ff_70 at both supplies for reference. Each row is one run of `ngspice -b clockgen_tran.sp` with its header from `python3 ../kit.py CORNER VDD > header.spice`, as under Running the testbench. At 0.60 V the supply, the CLK high level and the top-plate rail are 0.60 V, and the edges and delays are taken at 10, 50 and 90% of it. Rise and fall are the slower of the two plates.

These runs are on the schematic as it is now, which lost its wire estimates when the clock generator was drawn. The rows above still carry them. Without the estimates the delays and the dead time are up to 5% shorter (dead time at ss_0 and 0.40 V 1.55 against 1.61 us), and the edges move by under 5%. An earlier run of this section on the schematic with the estimates repeated the ss_70 and ff_0 rows above to within rounding.

| Supply | Corner | Delay, falling plate (us) | Delay, rising plate (us) | Rise 10-90% (us) | Fall 10-90% (us) | Dead time (us) | Dead time (% of 200 us) | Overlap (us) |
|---|---|---|---|---|---|---|---|---|
| 0.40 V | ss_0 | 3.24 to 3.26 | 4.79 to 4.80 | 1.64 | 0.94 | 1.55 | 0.77 | 0 |
| 0.40 V | ff_70 | -0.31 to 0.76 | -0.25 to 0.81 | 0.021 | 0.036 | 0.054 to 0.065 | 0.030 | 0 |
| 0.40 V | ss_70 | 0.52 to 1.02 | 0.73 to 1.22 | 0.10 | 0.12 | 0.20 to 0.21 | 0.10 | 0 |
| 0.40 V | ff_0 | 0.38 to 1.14 | 0.59 to 1.34 | 0.062 | 0.16 | 0.20 to 0.21 | 0.10 | 0 |
| 0.40 V | ss_0_rclow | 3.26 to 3.27 | 4.80 to 4.82 | 1.68 | 0.94 | 1.54 to 1.55 | 0.77 | 0 |
| 0.40 V | ff_70_rchigh | -0.31 to 0.76 | -0.25 to 0.81 | 0.021 | 0.036 | 0.054 to 0.065 | 0.030 | 0 |
| 0.60 V | ss_0 | 0.47 to 0.60 | 0.53 to 0.65 | 0.051 | 0.016 | 0.050 to 0.054 | 0.027 | 0 |
| 0.60 V | tt_27 | 0.0066 to 0.42 | 0.033 to 0.43 | 0.015 | 0.0063 | 0.017 to 0.027 | 0.011 | 0 |
| 0.60 V | ff_70 | -0.26 to 0.40 | -0.25 to 0.41 | 0.0073 | 0.0034 | 0.0090 to 0.015 | 0.0053 | 0 |
| 0.60 V | ss_70 | 0.036 to 0.38 | 0.064 to 0.40 | 0.018 | 0.0072 | 0.020 to 0.028 | 0.012 | 0 |
| 0.60 V | ff_0 | -0.082 to 0.42 | -0.060 to 0.44 | 0.011 | 0.0050 | 0.013 to 0.022 | 0.0085 | 0 |
| 0.60 V | ss_0_rclow | 0.47 to 0.60 | 0.53 to 0.65 | 0.051 | 0.016 | 0.050 to 0.054 | 0.027 | 0 |
| 0.60 V | ff_70_rchigh | -0.26 to 0.40 | -0.25 to 0.41 | 0.0073 | 0.0034 | 0.0090 to 0.015 | 0.0053 | 0 |

The plates never overlap above mid-swing, and the dead time stays positive and under 1% of the period in every run. We note:

- The passives corners move none of the timing figures by more than 3% against ss_0 and ff_70. The driver sees the flying capacitor only through the 1 Mohm switch, and the clock generator holds no resistor or MIM of its own. The largest dead time is therefore still at ss_0 and ss_0_rclow (0.77% at 0.40 V). The VIN current moves by up to 12%, because the plate charge follows the MIM value.
- At 0.60 V every stage has 0.2 V more gate drive, so delays, edges and dead time shrink by 5 times (ff_70) to 30 times (ss_0). The least dead time of one transition is 9.0 ns, at ff_70 and ff_70_rchigh, close to the 8 ns of the whole-circuit clock bench at ff_70 and 0.60 V.
- At ff_0 and 0.60 V the input trip point lies above mid-swing as it does at ff_70, so on the falling CLK edge the plates move before CLK reaches mid-swing.
- At 0.60 V the VIN current is 201 to 241 nA at the ss, tt and ff_0 corners, and 839 nA (ff_70) and 865 nA (ff_70_rchigh), of which about 645 nA is overhead.

## Input current

At tt_27 the average VIN current over two whole periods is 148.6 nA. Of this, 134.8 nA is the charge the pull-ups deliver into the plate loads, which the doubler needs anyway. The remaining 13.8 nA is the clock generator's own overhead. With CLK held, the static current at tt_27 is 6.0 nA, most of it leakage of the idle final and predriver PMOS. The rest is gate charge of the final stages, crowbar current in the final inverters and drain-junction charge. The logic ahead of the predrivers draws about 0.3 nA.

This overhead is above the share that the input-current budget gives the drivers. The candidates for reducing it are a break-before-make final stage with separate PMOS and NMOS gate drives, which removes the crowbar current, and a smaller final NMOS, which costs fall time and some dead time at ff_70. At ff_70 the overhead is about 540 nA of PMOS leakage. It is drawn from VIN only, so it does not load the output.

## Running the testbench

The deck includes header.spice from the folder it runs in and the circuit from circuits/, two levels up:

```
cd benches/blocks
python3 ../kit.py ss_0 > header.spice
python3 -c "import sys; sys.path.insert(0, '..'); import kit; kit.prepare('.')"
ngspice -b clockgen_tran.sp
```

The second line writes the .spiceinit that keeps ngspice on one thread. The deck takes its supply from vdd in the header, so `python3 ../kit.py ss_0 0.6 > header.spice` runs it at 0.60 V with a CLK of the same swing and the top plates returned to 0.60 V.

It prints the four delays, the four edges, the dead time of each transition, the averaged dead time and overlap, the VIN current and the overhead. A measure that finds no event prints "failed" and leaves its variable undefined. Check that no line reads "failed" before using the figures.

## Limits of these results

- The load is an estimate of the doubler and the plate parasitics, not the doubler itself.
- Since the core was drawn, the schematic carries no wire estimates, and the block testbench runs without them. The whole-circuit benches simulate the extracted core, whose wiring is in the layout note.
- At 0.60 V only this testbench was run, with its 5 kHz pulse clock and 2 us edges, not the ring's own clock.
