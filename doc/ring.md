# Ring oscillator (badstep_ring)

The ring is five `dls_inv` stages in a loop, each node loaded by a binary field of switched MIM capacitors, followed by two static inverters that turn the slow ring edge into the full-swing clock CLK. Every stage draws its drive from native transistors held at zero gate bias, so the frequency follows their zero-bias current, which moves about 50x from ss_0 to ff_70 at the widths and lengths used. A 10-bit static trim word sets the footer drive and the node load.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 0.40 to 0.60 V input |
| VSS | supply | ground |
| TRIM0..TRIM3 | static input | drive field, binary, set = more footer drive (faster) |
| TRIM4..TRIM9 | static input | load field, binary, set = more node load (slower) |
| CLK | output | static clock, full swing, about 5 kHz after trim |

`dls_inv` has the ports `A Y VIN VSS D0 D1 D2 D3`, where D0..D3 are the drive enables of its footer legs. The ring ties them to TRIM0..TRIM3 in all five stages.

## Stage

From VIN to VSS a stage contains:

- an lvt PMOS (w = 0.42, l = 0.8) gated by the input,
- a native nfet_05v0_nvt header (w = 2, l = 0.9) whose gate and source are the stage output, so it passes its zero-bias current and limits the rising edge,
- an lvt NMOS (w = 2, l = 0.15) gated by the input,
- a footer of native nfet_05v0_nvt devices with their gates at VSS: a base of 5 units that is always on, and legs of 1, 2, 4 and 8 units, each below its own lvt NMOS enable.

A footer unit is a stack of two native fingers (w = 1.05, l = 25). Legs are built from whole fingers (nf = 1, 2, 4, 8) because the native's current per um rises with finger width: a w = 0.42 finger carries 7.7 pA/um at ss_0, a w = 3.36 finger 49 pA/um. Narrow legs broke the binary weights in the first cut (the 1-unit leg added 4% instead of 20%).

The falling edge is set by the footer current, which the PMOS must not out-leak at ff_70. An lvt PMOS at l = 0.8 leaks 1.2 nA there at zero gate drive, against 3.2 nA for the 5-unit base, so the base is the weakest code. The rising edge is set by the PMOS and the header and is several times faster than the fastest falling edge at ss_0.

Each leg's lvt enable sits above its native stack. A disabled leg has its enable at zero gate drive, with the natives holding its source within a millivolt of VSS. The leg is therefore not in super cut-off, and relies on the lvt enable's low zero-bias current. With 0.4 V across a 1-unit leg (benches/blocks/ring_leg.sp, run with `ngspice -b` from a folder that holds its header.spice from `python3 benches/kit.py CORNER > header.spice`):

| Corner | Enabled (pA) | Disabled (pA) | Disabled share | Enable gate-source, disabled (mV) |
|---|---|---|---|---|
| ss_0 | 13.4 | 0.0027 | 0.02% | 0.0 |
| ff_70 | 685 | 17.9 | 2.6% | -0.9 |

Two ways to put a disabled leg into super cut-off were tried and dropped (see the failure notes). An enable below the natives leaves their capacitance on F, and an enable on both sides leaves floating nodes that cost six times the CPU time at ss_0. What the leg current costs the trim word is recorded under Disabled drive legs below: at most 3% on the slowest code at ff_70.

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
| drive | TRIM0..TRIM3 | footer legs of 1, 2, 4, 8 units on a 5-unit base | footer current 5 to 20 units, steps under 1.2x |
| load | TRIM4..TRIM9 | MIM units of 16 fF, binary, one group per ring node | 0 to 1008 fF per node |

The load switch is an lvt NMOS on the bottom plate of each capacitor, where it sees full gate drive in both directions. A disabled plate floats and is clamped a little below VSS by the switch, so it adds no charge after the first periods.

Both fields are monotonic. The fastest code is 0x00f and the slowest is 0x3f0. The search used here starts from the least drive: it finds the largest load that still reaches 5 kHz at drive 0, steps the load once more, and then finds the least drive that reaches 5 kHz at that load. This gives the lowest ring current for the target. Where drive 0 at load 0 is already below 5 kHz (ss_0), it searches the drive field alone.

## Results

### Range against corner and supply

Fastest and slowest codes of the ring alone, CLK loaded with 5 fF and a 2 fF wire estimate, VIN through 10 ohm, trim pins through 10 kohm. Reproduced by `make spread` (`tables/spread.py`).

<!-- spread begin -->
| Supply | Corner | Fastest code (kHz) | Slowest code (kHz) | Range |
|---|---|---|---|---|
| 0.40 V | ss_0 | 12.57 | 0.03 | 373x |
| 0.40 V | tt_27 | 198.71 | 0.36 | 558x |
| 0.40 V | ff_70 | 2337.03 | 4.02 | 581x |
| 0.60 V | ss_0 | 23.09 | 0.03 | 685x |
| 0.60 V | tt_27 | 253.53 | 0.33 | 778x |
| 0.60 V | ff_70 | 2387.85 | 3.90 | 612x |

At 0.40 V the fastest code at ss_0 runs at 12.57 kHz (at least 4.5 needed) and the slowest code at ff_70 at 4.02 kHz (at most 5.5 allowed).
At 0.60 V the fastest code at ss_0 runs at 23.09 kHz (at least 4.5 needed) and the slowest code at ff_70 at 3.90 kHz (at most 5.5 allowed).
<!-- spread end -->

At one code the frequency moves 186x from ss_0 to ff_70 at the fastest code and 119x at the slowest code (0.40 V), and 103x and 116x at 0.60 V. The range at one corner is 373x to 778x, so it exceeds 1.3 times the largest spread (242x) at every corner and supply. Note that the frequency at ss_0 rises with supply, because the switching point of each stage moves with VIN while the native currents barely do.

Along the drive field at ss_0, 0.40 V and load 0 the frequency steps by 1.10x to 1.18x from one code to the next. The first load unit is the coarsest step of the word: at ss_0 and 0.60 V it slows the ring from 7.8 kHz to 1.6 kHz, because the fixed load of a node is only a few fF, and the drive field then bridges the gap. A full sweep of the word was not run, so steps were checked only along the drive field and at the probes of the searches below.

The table above is a re-run of `python3 tables/spread.py` on the present circuit. It replaces the table of an earlier run, which gave 11.14 kHz for the fastest code at ss_0 and 0.40 V, and it now agrees with the floor check and the clock bench below (12.57 kHz).

### Crossings of the ranges

The same end codes were run at the crossing corners of the kit script, with the same loads. ss_70 and ff_0 cross process with temperature, and ss_0_rclow and ff_70_rchigh set the resistors and capacitors against the transistors. Reproduced by `python3 tables/spread.py --corners ss_70 ff_0 ss_0_rclow ff_70_rchigh`.

<!-- crossings begin -->
| Supply | Corner | Fastest code (kHz) | Slowest code (kHz) | Range |
|---|---|---|---|---|
| 0.40 V | ss_70 | 275.78 | 0.64 | 428x |
| 0.40 V | ff_0 | 195.00 | 0.32 | 611x |
| 0.40 V | ss_0_rclow | 12.58 | 0.04 | 287x |
| 0.40 V | ff_70_rchigh | 2363.41 | 3.09 | 765x |
| 0.60 V | ss_70 | 506.98 | 0.62 | 821x |
| 0.60 V | ff_0 | 218.69 | 0.28 | 770x |
| 0.60 V | ss_0_rclow | 23.11 | 0.04 | 528x |
| 0.60 V | ff_70_rchigh | 2510.30 | 3.01 | 834x |

At 0.40 V the slowest fastest code is 12.58 kHz at ss_0_rclow (at least 4.5 needed) and the fastest slowest code 3.09 kHz at ff_70_rchigh (at most 5.5 allowed): 5 kHz is covered.
At 0.60 V the slowest fastest code is 23.11 kHz at ss_0_rclow (at least 4.5 needed) and the fastest slowest code 3.01 kHz at ff_70_rchigh (at most 5.5 allowed): 5 kHz is covered.
<!-- crossings end -->

The range covers 5 kHz at every crossing and at both supplies. We note:

- The capacitor corner matters at the slowest code, where the MIM units are most of the node load. There ff_70_rchigh runs 23% slower than ff_70 (3.09 against 4.02 kHz at 0.40 V), and ss_0_rclow 30% faster than ss_0 (43.8 against 33.7 Hz). The fastest code has no load unit on, and at ss_0_rclow it moves by under 0.1% (12.58 against 12.57 kHz).
- Temperature moves the ring more than process does. ss_70 runs 22 times faster than ss_0 at the fastest code (275.8 against 12.57 kHz at 0.40 V), and ff_0 (195.0 kHz) runs close to tt_27.
- Over all seven corners the widest spread at one code is 188x (fastest code, ss_0 to ff_70_rchigh, 0.40 V), and the narrowest range at one corner is 287x (ss_0_rclow, 0.40 V).
- CLK duty at the end codes lies between 0.37 (fastest code at ss_0 and ss_0_rclow, 0.60 V) and 0.75 (slowest code at ff_70 and ff_70_rchigh, 0.60 V). The clock bench trims ff_70 to 0x3f2, two drive codes above the slowest code, and sees a duty of 0.67 there at 0.60 V (see the open points).
- No trim search and no whole-circuit run was made at the crossings.

### Disabled drive legs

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

| Supply | Corner | Code | f (kHz) | Fastest code (kHz) | Slowest code (kHz) | Mismatch samples (kHz) |
|---|---|---|---|---|---|---|
| 0.40 V | ss_0 | 0x001 | 5.02 | 12.57 | under 1.33 | 4.75 to 5.38 |
| 0.40 V | tt_27 | 0x0dd | 5.01 | 198.4 | under 1.33 | 4.92 to 5.09 |
| 0.40 V | ff_70 | 0x3f2 | 5.24 | 2402 | 4.04 | 4.77 to 5.24 |
| 0.60 V | ss_0 | 0x01b | 5.08 | 23.13 | under 1.33 | |
| 0.60 V | ff_70 | 0x3f2 | 4.85 | 2485 | 3.91 | |

All figures are from the clock bench in the CI sign-off run of 2026-12-24, on the schematic. "Under 1.33" means that a 1.5 ms probe held no whole period. Mismatch samples are 10 a corner, each with its own search.

At ss_0 the first load unit already takes the ring below 3.75 kHz, so the search settles in the drive field alone. Its probes at ss_0 give 4.25, 5.02 and 6.26 kHz at codes 0, 1 and 3, a step of 1.18x from code 0 to code 1.

`tables/spread.py --trim` holds a longer sweep of the ring alone (trimmed code at both supplies, and mismatch samples with their own searches). Its table goes between the markers below. It was not run for this note.

<!-- trim begin -->
<!-- trim end -->

## Limits and open points

- The switching point of a stage is where the PMOS current meets the footer current. At ff_70 the lvt PMOS is strong, the point moves close to VIN, and the ring nodes swing about 0.1 to 0.4 V at the slow codes. The output interface resolves this, but the ring alone is faster at ff_70 than its footer current suggests.
- The range is set by node load as much as by drive. The load field holds about 5 pF of MIM over the five nodes.
- At ff_70 and 0.60 V with drive 0 and no load (code 0x000) the ring runs at about 700 kHz with its nodes swinging only between 0.43 and 0.59 V, and CLK stays high. The search at ff_70 never ends there, but a probe of that code sees no clock.
- CLK duty stays within 0.45 to 0.55 at the codes checked.
- At the crossings (ss_70, ff_0, ss_0_rclow, ff_70_rchigh) only the end codes of the ring alone were run.
- At ff_70 and 0.60 V the whole-circuit clock bench trims to 4.85 kHz with a CLK duty of 0.67, against 0.52 at 0.40 V. The doubler's half periods are then unequal, which no row bounds yet.
