Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand calculation against the
requirements. R1 and R3 were confirmed then by a device run with the simulator floors lowered. A second
reading of the plan added C1 and C2, which were checked against the built circuit. The review of the
first whole circuit added R11 to R13 (R12 was run with the datasheet's records), and the
runs at the crossings of the specification's ranges are kept as X1. The review of the drawn core, the
model and the datasheet added R14 to R19. R15 to R18 are mended in the ring and its benches, R14 in the
doubler and its array with rows of its own, and R19 is given in the datasheet. The review of the ring as a
die runs it added R20, which is shown on the drawn ring. The review of the second stage and the macro plan
added S1 to S5. S1, S3, S4 and S5 are shown on the second stage on transistors, and S2 waits for the second
stage's drawing. The table keeps each finding with its failing case,
its severity, the fix and the run that now covers it. Whole-circuit figures of R1 to X1 are from the CI
sign-off run of commit ca0d348 on the extracted core, block figures from the block notes, and those of R14
to S5 name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Trim range against spread. With each stage's own load counted, a legs-over-load word reaches far
       less than its ideal range, while the zero-bias current of an lvt header moves 2300x from ss_0 to
       ff_70. A ring set to 4.5 kHz at ss_0 would run far above 6.25 kHz at ff_70 on its slowest code.
     - blocks the clock rows
     - Native nfet_05v0_nvt devices at long L set the stage current (51x spread at L = 20 um). The word
       has a 5-bit drive field and a 6-bit MIM load field, whose range at one corner is 210x to 389x
       against a spread of the fastest code of 151x from ss_0 to ff_70 at 0.40 V (ring alone, settled,
       in the ring note).
     - project row trim_range on the whole circuit at every corner, 0.40 and 0.60 V; the ring note records
       both ends of the ring alone, with the crossings
   * - R2
     - Disabled trim leg. A leg switched off by a device at zero gate drive conducts as much as an enabled
       DLS leg, so the range collapses.
     - blocks the clock rows
     - Each footer leg is enabled by an lvt NMOS above its natives. A disabled leg sits at zero gate
       drive, not in super cut-off, but the lvt device conducts 0.02% (ss_0) to 2.6% (ff_70) of an
       enabled leg. Super cut-off was tried twice and dropped (failure notes). Against an ideal open
       bound the leg current raises the slowest code at ff_70 by 2.4% (0.40 V) and 3.0% (0.60 V) and moves
       no step by more than 0.84%, so the legs stay as they are. Load units are switched on their bottom
       plates, where a disabled plate floats and carries no charge.
     - same as R1, the leg testbench (benches/blocks/ring_leg.sp) at ss_0 and ff_70, and the drive-field
       sweep at the top load code (``tables/spread.py --legs``), both in the ring note
   * - R3
     - Simulator floors. The default gmin and abstol sit at or above a DLS stage's drive at ss_0, so the
       ss_0 frequency would be set by the simulator. A failed operating point silently becomes a transient.
     - blocks the clock row at ss_0
     - gmin and abstol at 1e-15 and chgtol at 1e-17 in the sign-off configuration and the project header.
       Every bench starts with ``uic`` from stated node voltages and never from an operating point.
     - ring at ss_0 with the floors one decade tighter, at the fastest code and the trimmed code
       (``tables/spread.py --floors 0x001``): the frequency moved by 0.01%, recorded in the ring note
   * - R4
     - DLS clock generator. A DLS gate's self-loaded delay does not shrink with width, so a DLS latch takes
       much of a half period at ss_0 and can stop one phase.
     - blocks the output and start-up rows at ss_0
     - The clock generator is static CMOS on VIN. The ring ends in two static inverters that turn its slow
       edge into CLK.
     - clock bench delay_pct (ring edge to the next rising plate, in % of a half period) at every corner
       and sample. On the extracted core it reaches 12.4% at ss_0 and 16.8% in one ss_0 mismatch sample.
       The 10% of the plan was a proxy, which R13 replaces with the plate half periods and the overlap
       rows, and the output rows at ss_0 are met.
   * - R5
     - Plate overlap. Both plates high makes the NMOS pair return flying charge to VIN at microamps.
     - blocks the no-load row and the loaded row at ff_70
     - Three inversions from each NAND to its plate, so the dead time is both-low. The latch feedback is
       taken from the other phase's final-stage gate.
     - clock bench overlap_us and dead_pct at every corner and mismatch sample, held by the project rows
       plate_overlap and plate_overlap_0v60. On the extracted core the sign-off run shows no overlap in any
       of its 35 clock runs, and a both-low dead time of 9.0 ns (ff_70 at 0.60 V) to 0.97% of the period
       (an ss_0 sample), after the NAND series NMOS went to 8 um (failure notes).
   * - R6
     - Settling against leakage. A fast switch leaks too much at ff_70, and the nominal MIM was used where
       the cap-low one applies.
     - erodes margin
     - NMOS input pair 8/0.5 in an isolated p-well at VIN, PMOS pair 3/2 with its wells on its gates. The
       loss from VOUT at ff_70 is 1.3 nA against a 6 nA line, with junction currents from drawn areas.
     - loaded bench at ff_70; the doubler's switch bench (on-resistance at ss_0, leakage and junctions
       at ff_70)
   * - R7
     - Model with constant currents. Leakage and junction currents grow e-fold every 38 mV at 70 C, so
       currents taken at one bias put the model far off at ff_70.
     - blocks the model row at ff_70
     - The model bench fits the leakage and junction currents, the dead-time current and both switch
       conductances at three output leads (0.30, 0.35 and 0.40 V at 0.40 V input) on the frozen extracted
       core, interpolates them in log, and solves by fixed point. The switch conductances are taken at
       the gate drive that the other flying node gives, with drop laws measured from 5 to 80 mV, because
       conductances at VOUT - VIN alone made the model fall through VIN at ss_0 (failure notes).
     - model bench at every corner in the sign-off run, held by model_agreement: 0.19 (ss_0), 0.90 (tt_27)
       and 2.81 mV (ff_70) in the CI run of commit 35e9414
   * - R8
     - CPU budget. Trim searches and long runs at every corner and sample exceed the run-time aim.
     - blocks the run-time aim
     - Binary legs are wider devices, probes adapt their window to the code (20 us, then 0.25 ms, then
       1.5 ms), steady-state benches start near their final output, only start-up runs from zero, and
       mismatch runs on the clock bench alone.
     - every bench prints cpu_s of its longest ngspice run; the whole sign-off time is in the README
   * - R9
     - Bench results at range ends. A slow code shows no full period, the raw word is not monotonic, a
       target outside the range has no defined result, and separate decks draw separate mismatch.
     - blocks verification at ss_0
     - Field-by-field search from the fastest code. A probe with fewer than two periods bounds the
       frequency. A target outside the range returns the end code and a flag. Search and main run share
       one ngspice process and one netlist.
     - tests of the search and the measures (both orders, out of range, bounded probes, garbled input);
       the stretch row at 0.30 V runs
   * - R10
     - Vertical NPN. An n+ source over a forward-biased p-well in deep n-well is a bipolar emitter that the
       kit's models leave out.
     - erodes margin in silicon
     - The p-well sits at VIN with the deep n-well, so the NMOS bodies are never forward biased.
     - not simulated, since the kit has no model; to be stated as a limitation in the datasheet
   * - C1
     - Trim range sized at 0.40 V alone. At 0.60 V the swing is 1.5 times larger, so a ring that just meets
       the plan can run out of range at either end.
     - blocks the clock at 0.60 V
     - The range was measured at 0.40 and 0.60 V at every corner. At 0.60 V the fastest code at ss_0 runs
       at 23.1 kHz and the slowest at ff_70 at 3.9 kHz, so 5 kHz stays inside the range. The whole-circuit
       clock bench at ff_70 and 0.60 V trims to 4.85 kHz.
     - ``make spread``; project rows clock_0v60 at ss_0 and ff_70
   * - C2
     - Each reset in a trim search redraws the kit's mismatch, so the probes and the reported figure would
       come from different samples.
     - blocks the mismatch clock row
     - The benches set trim pins with ``alter`` on their sources and never reset or reload the circuit.
     - every bench reads one device's mismatch offset before the search and after the main run, and fails
       when it has moved
   * - R11
     - Vertical PNP of the output pair. A conducting dynamic-threshold PMOS has its p+ source and drain
       about VIN above its n-well, and p+ in n-well over the substrate is the kit's vertical PNP
       (sky130_fd_pr__pnp_05v5), which the MOS model does not carry. It pulls the high flying node and
       VOUT into the substrate.
     - erodes margin, most at ff_70 and 0.60 V
     - None. At ff_70 and 0.40 V the PNPs cost 0.5 mV of loaded output (0.735 to 0.734 V) and 0.002 of
       unloaded ratio. At 0.60 V they cost 9.9 mV and 0.021 of ratio (1.801 to 1.781) and add 7.9 nA of
       no-load input current. Scaled by junction perimeter rather than area the 0.60 V ratio is 1.776.
     - ``benches/blocks/doubler_pnp.sp`` against ``doubler_tran.sp`` at ff_70, 0.40 and 0.60 V, 3.75 kHz,
       recorded in the doubler note. The PNPs are not in the circuit, so the sign-off rows do not see them.
   * - X1
     - Crossings of the ranges. The corners pair slow with cold and fast with hot, so a block could fail
       at ss_70, ff_0, or where the passives go against the transistors (ss devices with res and cap low,
       ff devices with res and cap high), at either end of the input range.
     - would block the clock and output rows at the range ends
     - None needed. The ring's trim range covers 5 kHz at every crossing and both supplies (fastest code
       12.58 kHz at ss_0_rclow, slowest 3.01 kHz at ff_70_rchigh and 0.60 V). The clock generator shows no
       overlap, with a both-low dead time from 9.0 ns to 0.77% of the period. The doubler meets its loaded,
       unloaded and start-up limits at ss_0_rclow and ff_70_rchigh, 0.40 and 0.60 V, the slowest start-up
       being 13.9 ms at ss_0_rclow with the clock running from rest. After the array went to 78 pF and the
       output PMOS to 3/0.7 (R14), whole-circuit runs on the extracted core give a loaded output of
       0.780 V at ss_70 and 0.774 V at ff_0, and a die trimmed at 27 C holds 0.7385 V at ss_0_rclow (0 C,
       1.34 kHz) and 0.786 V at ff_70_rchigh (70 C). The ss_0_rclow die takes 20.3 ms from rest to 0.60 V
       into 470 pF and 10 nA, just over the 20 ms of the stretch row startup_one_trim, which holds only
       ss_0 and ff_70. Once the ring was drawn its end codes were run again alone on its extraction: the
       range covers 5 kHz at every crossing and both supplies (slowest fastest code 7.01 kHz at
       ss_0_rclow, fastest slowest code 2.85 kHz at ff_70_rchigh and 0.60 V, ``make spread`` with the
       crossings, ring note).
     - ``tables/spread.py --corners ss_70 ff_0 ss_0_rclow ff_70_rchigh``, ``clockgen_tran.sp`` and the
       doubler testbenches over ``kit.py CORNER VDD``, recorded in the block notes; those block runs were
       made with the 40 pF array and the 3/2 pair and were not repeated. The whole-circuit figures are from
       ``benches/bench.py loaded`` and ``benches/bench.py one_trim`` with ``--corner`` set to each crossing,
       at 0.40 V only, run outside signoff on the code of commit 5f573d8.
   * - R12
     - Trim set once at 27 C. The ring follows its natives' zero-bias current, so at tt the code searched
       at 27 C (221, 5.01 kHz) runs at 1.40 kHz at 0 C, 12.5 kHz at 50 C and 25.0 kHz at 70 C.
     - datasheet condition
     - None in the ring. The datasheet states that the clock limits hold at the trim temperature, and the
       clock rows are taken after trim at each corner, as the specification sets them. The loaded output
       at one trim is held by the rows of R14.
     - ``make temperature-records`` (ss, tt and ff dies, each trimmed at 27 C, from 0 to 70 C, 0.40 V,
       extracted core) and the datasheet's temperature curve (``make curves``); the figures above are from
       the first tt runs on the ring of the 10-bit word
   * - R13
     - Clock budget proxies. The 10% ring-to-plate delay was a proxy. The doubler sees the balance of the
       two plate half periods and the both-low dead time, and the CLK duty reaches 0.67 at ff_70 and 0.60 V.
     - open items with no figure behind them
     - The clock bench prints each plate's high time as a share of the period (ph1_high_pct, ph2_high_pct)
       from the settled main run at every corner, sample and at 0.60 V. The overlap that every clock run
       measures is held by the project rows plate_overlap (every mismatch sample at every corner, on the
       runs of clock_trimmed_mismatch) and plate_overlap_0v60 (on the runs of clock_0v60), so they add no
       simulation. Zero overlap in every mismatch sample means the dead time exceeds the phase skew there,
       which closes the dead-time-against-skew item. The output rows are met with the plates as they are,
       unequal halves included, so the ring-to-plate delay needs no bound of its own and that item is closed
       too.
     - clock bench figures and the two project rows in the sign-off run
   * - R15
     - Bottom plates of the ring's load units. A disabled unit's met3 bottom plate follows its node
       through the MIM, so the node carries the plate's capacitance to the substrate, which the kit's MIM
       model and the ring's schematic left out. With it the fastest code at ss_0 ran 4.67 kHz.
     - the ss_0 search would run out of range
     - The schematic carries every plate's capacitance from the metal3 figures of the kit's Magic
       technology file (21.6 fF a node) and a 4 fF node wire from a floorplan sketch. The range was
       restored with a fifth drive bit (a 32-unit leg on an 8-unit base), a w = 4 header and a w = 0.63
       stage PMOS, with the load units doubled to about 32 fF.
     - project row trim_range (fastest code at least 10% above 5 kHz and slowest at least 10% below, at
       every corner, 0.40 and 0.60 V): least margin 24.8% (ff_70, 0.40 V), fastest code 7.13 kHz at ss_0,
       slowest 3.62 kHz at ff_70 and 0.60 V, in the CI sign-off run of commit 62a87b5; ring-alone range and
       crossings in the ring note
   * - R16
     - Clock read before the ring settles, and a ring that settles slowly. Probes averaged every period
       after the first, and ss_0 mismatch samples trimmed to codes that read near 4.8 kHz and settled
       near 2.2 kHz.
     - a locked row passed on readings that a settled die does not give
     - The clock is read from settled periods: at least four whole periods at the end of the run within 1%
       of their mean, or the bench fails. Two causes of the slow settling were found in the ring. An
       enabled unit's switch at l = 0.15 was too weak to hold its plate at VSS (time constant a quarter
       of a period at ss_0), and a disabled plate that starts at the wrong level floated below VSS. The
       switches are at l = 0.8, and every disabled plate is pinned to its node by an lvt NMOS gated by the
       inverted load bit.
     - measurement tests (short first periods, a pattern repeating every three periods, a slow drift);
       every clock figure of the CI sign-off run of commit 62a87b5 (clock_trimmed_mismatch 4.90 to 5.32
       kHz); ``make mismatch-records`` (30 samples at ss_0, all met at 4.90 to 5.12 kHz, and the settling
       case at ss and 27 C, settled from the first period), recorded in the ring note
   * - R17
     - Trim steps. A step near 5 kHz of 1.33x to 1.36x at ss and 27 C, against the plan's 1.25x.
     - the nearest code can sit 16% off before mismatch
     - The large steps were unsettled readings. With settled readings and the new drive field the largest
       step near 5 kHz is 1.19x (the first drive step at ff_70, 2 units on the 8-unit base), so no finer
       leg was added.
     - trim records at ss_0, tt_27 and ff_70 (``make records``, largest step 1.085x, 1.034x and 1.190x) and
       the drive sweeps in the ring note
   * - R18
     - The 0.60 V rows at a code no die runs. clock_0v60 and plate_overlap_0v60 searched the word again at
       0.60 V.
     - the 0.60 V overlap was judged at the wrong code
     - Every bench searches the word at 0.40 V and then moves its input. plate_overlap_0v60 is judged at
       that word, and the clock there is printed (f_word_khz). clock_0v60 is kept as the range's reach at
       0.60 V, the clock that a search there finds, and its description says so.
     - clock bench at 0.60 V in the CI sign-off run of commit 62a87b5: no overlap at the 0.40 V word, which
       runs 7.74 kHz at ss_0 and 4.76 kHz at ff_70; clock_0v60 4.95 and 4.76 kHz
   * - R14
     - One trim over temperature. An ss die trimmed at 27 C runs its clock far below 3.75 kHz at 0 C, and
       its loaded output falls below 0.66 V. With the ring of the 11-bit word the die runs 1.35 kHz at 0 C.
       Started near its final value it held about 0.68 V, but from rest into 470 pF and 10 nA it reached
       only 0.514 V after 111 ms, because the output PMOS runs in weak inversion on the plate swing alone
       and the 40 pF pair then delivers 12.5 nA at most (failure notes).
     - main function lost inside the temperature range
     - Flying capacitors from 40 to 78 pF a side (35 x 35 um units on the same grid, core drawn again, clean
       in DRC and LVS) and the output PMOS pair from 3/2 to 3/0.7. The ring's temperature coefficient is
       unchanged. In the CI run of commit 7a1f449 the ss die at 0 C holds 0.7505 V and reaches 0.60 V from
       rest in 15.6 ms, and the ff die at 70 C holds 0.7829 V. Every locked row stays met in that run: no-load
       current 28.2 nA at tt_27, start-up 4.49 ms at ss_0, no overlap in any of the 35 clock runs, a
       worst dead time of 0.90% of the period (an ss_0 sample) and a least of 8.9 ns (ff_70 at 0.60 V), and
       a model error of at most 5.4 mV (ff_70).
     - project rows vout_one_trim and drift_one_trim, and the stretch row startup_one_trim, on the one_trim
       bench at ss_0 and ff_70 (word searched at 27 C on the corner's process, the circuit from rest at the
       corner's own temperature); the datasheet's temperature records for ss, tt and ff dies from 0 to 70 C
       (``make temperature-records``)
   * - R19
     - Input drop-out. With the TEG at 0 V the switches return the output's charge to the dead input.
     - erodes hold-up when the input fades
     - No change in the circuit, since no mode needs to hold VOUT without an input. The datasheet gives the
       decay and the reverse current. With 470 pF and no load the output falls from 0.79 V to 0.66 V
       within 1 ms at every corner, with a reverse current of 108 nA (ss_0), 159 nA (tt_27) and 244 nA
       (ff_70) over the first 0.5 ms, and 3 to 7 nA after 5 ms.
     - the datasheet's drop-out records at ss_0, tt_27 and ff_70, each at its own temperature on the word
       searched at 27 C (``make dropout-records``, extracted core)
   * - R20
     - Ring parasitics at one extraction style. The extraction uses the kit's nominal capacitance figures at
       every corner. At the high figures the schematic's fastest code at ss_0 and 0.40 V fell from 7.13 to
       6.12 kHz.
     - erodes margin
     - The ring is drawn and every row simulates it extracted. The drawn ring was extracted again with the
       kit's high-capacitance style at ss_0 and its low-capacitance style at ff_70 and run alone. At ss_0 the
       fastest code runs 6.09 kHz at the high figures against 7.00 kHz at the nominal ones (margin 21.9%
       against 40.0%) at 0.40 V, and 9.62 against 11.01 kHz at 0.60 V. At ff_70 the slowest code runs 3.80
       and 3.67 kHz at the low figures against 3.81 and 3.68 kHz, because the MIM units set it. No change to
       the circuit is needed.
     - ``make ring-caps-records`` (``benches/ring_caps.py``, Magic styles ngspice(hrhc), ngspice(lrlc) and
       the nominal one, ring alone with CLK on the clock generator), recorded in the ring note
   * - S1
     - One trim against the second stage. An ss die trimmed at 27 C runs its clock at 1.35 kHz at 0 C, where
       each stage's slow-switching resistance was taken as 8.3 Mohm with the cap-high MIM, so VOUT2 at
       0.40 V and 10 nA was budgeted at 984 mV, under a 1.00 V row that only a search at 0 C would meet.
     - blocks a row
     - Every VOUT2 row runs on the word searched once at 0.40 V and 27 C on the corner's process, at the
       corner's own temperature and input, and the 0.40 V row holds at least 0.95 V. The second arrays are
       78 pF a side like the first (91.6 pF at the cap-high corner), so at ss_0 on its 1.33 kHz clock each
       stage's resistance at 10 nA is 4.17 Mohm in the chained model and VOUT2 is 1.100 V.
     - project rows vout2_loaded at ss_0, tt_27 and ff_70 (1.100, 1.157 and 1.166 V) and vout2_loaded_0v30 at tt_27
       (0.776 V), CI run of commit 9b14046
   * - S3
     - Settling of two stages. The ladder of VOUT and the 470 pF settles at least twice as slowly as one
       stage, so a run of fixed length started near the answer could pass a 0.66 V row while still moving.
     - a binding row could pass falsely
     - Every VOUT2 run starts from rest with no preset. It halts after five slow time constants of the
       ladder, taken from the chained model's slope at the load, then every half of one, until VOUT2 moves
       by 0.5 mV or less over its last 2 ms, at 25 time constants at most. The start from rest is slower
       than the ladder, so the runs last 9.5 to 17.6 time constants (failure notes).
     - project rows drift2 at ss_0, tt_27 and ff_70 (0.48, 0.38 and 0.33 mV) and drift2_0v30 at tt_27 (0.49 mV),
       each within 1 mV, on runs of 62.1, 15.5, 5.6 and 77.3 ms, CI run of commit 9b14046
   * - S4
     - Run time. Ten more trim-searching runs, the settled 0.30 V runs and the larger decks take CI from
       about 23 to 31 to 36 minutes on 8 cores.
     - blocks the run-time aim
     - The 0.30 V figures at ss_0 and ff_70, VOUT2 against load and the 0.30 V start-up are
       ``make stage2-records``, outside CI. The model's VOUT2 is taken inside the VOUT2 bench. The first CI
       run with the second stage took 2257 s, and the time was then found in the benches: each plate run
       steps by a fifth of the dead time that its main run showed (10 to 100 ns, where every plate run
       had stepped by 10 ns), a probe skips the windows that a faster code already probed shows cannot
       hold three clock edges, a VOUT2 run is resumed rather than repeated, a run whose second stage has
       not lifted VOUT2 over VOUT ends there, the second plates' overlap comes from the clock bench's plate
       run, and the three small configurations run beside the whole circuit's.
     - the CI time in the README, 1323 s, CI run of commit 9b14046
   * - S5
     - Idle second drivers. With EN2 low both second plates sit low, so both second PMOS drivers are off
       together and would leak 2 to 8 nA each from VIN at tt_27, on a no-load current of 24 nA against a
       limit of 40 nA, and with EN2 high the added current had no row.
     - erodes margin on a locked row
     - A PMOS header (20/0.6) that EN2 turns off cuts the second drivers' supply, and each driver's input
       NAND takes EN2, so its final NMOS holds the plate low. The header is narrow so that its rail sinks
       and reverse biases the final PMOS pair (a header of 100 um leaked 210 nA at ff_70, failure notes).
       With the idle stage the no-load current at tt_27 is 28.9 nA, against 27.9 nA without it (CI run of
       commit fc7785f).
     - locked row iin_noload with EN2 low (28.9 nA) and the printed stretch row iin2_noload with EN2
       high and VOUT2 unloaded (44.6 nA, over the 40 nA that the row prints against), CI run of commit 9b14046
