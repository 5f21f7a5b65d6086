# Design failures

Each entry is a failure met while designing, with its cause and the fix. Attempts at a missed limit are recorded here too, numbered per row.

## Doubler and capacitor array

- **False 5.5 uA input current from VIN.** The kit's junction diodes (pw2dn, ps2dn) carry a series resistance that scales down to picoohms at these areas, about 1e11 S, which ngspice resolves only to microamps when the anode sits at 0.4 V. The deep n-well is now tied to VIN together with the p-well, the shorted pw2dn junction is left out, and the kit diode that stays (ps2dn) has its anode on VSS, where it was checked clean.
- **Loaded output only 0.724 V at ff_70 with the PMOS pair at W/L = 2/1.** While both plates are low, both dynamic-threshold PMOS devices conduct from VOUT back into the flying nodes, about 19 mV of output per microsecond of dead time at ff_70. The pair went to W/L = 3/2 (0.735 V), which moved the ss_0 start-up of the block from 9.7 ms to 12.1 ms.
- **PMOS on-resistance read as 3.8 Mohm.** One operating point set the PMOS gate 50 mV above VIN for the NMOS test. Each device now has its own operating point.
- **Slow start-up with the load already attached.** From rest at ss_0 with an ideal 10 nA sink, the block bench reaches only 0.574 V at 20 ms, because the PMOS is current-limited in weak inversion while VOUT is below VIN. An ideal sink draws its full 10 nA even at 0 V, which a real load does not. With the load as 66 Mohm (10 nA at 0.66 V), the whole circuit on the extracted core at ss_0 crosses 0.60 V 13.8 ms after a 10 us input step and settles at 0.755 V, and with the TEG rising over 50 ms it crosses at 58.3 ms (`make records`, start-up runs). It was left then, since a load of that kind starts in time, and came back as the cold start below, which mends it.
- **A die trimmed at 27 C did not start at 0 C.** An ss die keeps the word searched at 27 C (code 148) and runs 1.35 kHz at 0 C. There the 40 pF pair delivered 12.5 nA with the output held at 0.1 V, 11.6 nA at 0.6 V and 9.4 nA at 0.7 V (extracted core, output held by a source). It settles near 0.68 V when started close to it, but from rest into 470 pF and an ideal 10 nA sink it reached only 0.514 V after 111 ms, still rising 31 mV every ten periods. The output PMOS has only the plate swing as gate drive, about 0.35 V at ss and 0 C, so it runs in weak inversion and stops delivering once the high node has fallen a few tens of mV. The charge per half period therefore grows with the flying capacitance and only with the logarithm of switch width. On the schematic at the same code, three times the NMOS width changed the delivered current by -6%, twice the PMOS width by +5%, and twice the flying capacitance by +58% to +62%. The array went to 78 pF a side (35 x 35 um units on the same grid) and the PMOS pair from 3/2 to 3/0.7, which adds current while the output is low. The one_trim bench now gives 0.750 V settled and 15.6 ms from rest to 0.60 V for that die (extracted core, run outside signoff on commit 358339a's design). A 3/0.5 pair starts in 12.6 ms but takes the unloaded ratio at ff_70 from 1.97 to 1.93 (schematic).

## Clock generator

- **Driver first sized to slew the full 40 pF.** The top plate is held only through a switch of about 1 Mohm and follows the bottom plate, so the edge load is the parasitics plus the switch current. The final stage is sized for on-resistance and leakage instead (50 um of PMOS rather than about 200 um).
- **Plates overlapped by 19 ns above mid-swing at ff_70** with a two-inverter delay chain on the NAND outputs. PMOS drive rises about 90x from ss_0 to ff_70 against 16 to 20x for NMOS, so the rising plate overtook the falling one. The latch feedback is now taken from the other phase's final-stage gate, the PMOS stages on the dead-time path are fast, and the NAND NMOS width sets the dead time.
- **Dead time of 2.3 to 3.6 us (over 1% of the period) at ss_0** in intermediate sizings, from weak predrivers in the rising-plate path. The second predriver PMOS and the first predriver NMOS were made stronger and the NAND NMOS set to 6 um.
- **Edges and dead time under-resolved at ff_70** with a 0.2 us maximum step, because events there last 20 to 60 ns. The block testbench uses a 5 ns maximum step.
- **Block measures failed on comparisons.** In an ngspice control block `<` and `>` are output redirections. The testbench uses `lt`, `gt` and `le`.
- **Clock generator delay of 11.6% of a half period in one ss_0 mismatch sample** (sample 4 of the sign-off run), against the 10% of the clock budget. The nominal ss_0 run gives 8.4%. The cause has not been analysed yet and nothing was changed, so no attempt is recorded. The item stays on the pending list.

## Ring

- **Ring at 97 Hz at ss_0 with the native header above the PMOS**, as in the original DLS gate. The PMOS and the header starve each other at the start of the rising edge. With the PMOS placed first and the header below it the same footer gave 1.76 kHz.
- **Ring stalled at tt_27 with an lvt PMOS at l = 0.35.** The PMOS at zero gate drive out-leaks every footer that can still reach 5 kHz at ss_0. The stage PMOS and both interface PMOS devices went to l = 0.8.
- **Binary drive legs off by a factor of five.** Legs of narrow native fingers (w = 0.42) carry 7.7 pA/um at ss_0 against 49 pA/um for w = 3.36, so the 1-unit leg added 4% instead of 20%. Legs are now whole fingers of one width (nf = 1, 2, 4, 8).
- **Ring spread of 2300x with lvt footers.** The zero-bias current of nfet_01v8_lvt moves 2300x from ss_0 to ff_70, beyond any trim word. The footer is built from native nfet_05v0_nvt stacks at l = 25 (about 50x).
- **Disabled drive legs at zero gate drive, not in super cut-off.** Each leg's lvt enable sits above its natives, which hold its source at VSS, so a disabled leg conducts 17.9 pA at ff_70 (2.6% of an enabled unit) and 2.7 fA at ss_0. Not fixed. The leg stays on the pending list with these figures. Two attempts:
  1. Enable moved below the natives. A disabled leg's natives then see -0.15 V and the leg conducts 13.6 pA at ff_70, but its native channel capacitance stays on F and shares charge with Y on every falling edge. The slowest code at ff_70 rose from 4.04 to 5.20 kHz, above the 5 kHz target, so the clock bench ran out of range there. Reverted.
  2. Enables above and below the natives. The upper enable then sees -32 mV and the leg conducts 7.9 pA at ff_70, with the range kept (slowest code 4.01 kHz at ff_70, fastest 12.53 kHz at ss_0). The nodes between the two off enables float at femtoampere currents at ss_0, and the ring alone at code 0x001 took 66 CPU seconds against 11 s, the clock bench 190 s against 46 s. That would take the sign-off run past its time aim, so it was reverted.
- **Disabled load plates took many periods to settle** when the ring started from an alternate pattern with the plates at 0 V, so short probes read a slow code as slower than it is. The ring testbench then started each plate at its node's level, and the whole-circuit benches ran each probe long enough to skip the first period. That hid the fault rather than mending it, and a die starts from rest. The plates are now pinned (below), and the ring testbench starts them at 0.
- **Ring node load missing its bottom plates.** A disabled load unit's met3 bottom plate follows its node through the MIM, so its capacitance to the substrate sits on the node, and the kit's MIM model carries none of it. Counted from the metal3 figures of the kit's Magic technology file (12.37 aF/um2, 40.99 aF/um), the plates added about 15 fF a node at the first unit sizes, and the ring's fastest code at ss_0 and 0.40 V fell from 12.57 kHz to 4.67 kHz (ring alone, settled, design review R15). The schematic now carries each plate's capacitance (21.6 fF a node at the present unit sizes) and a node wire estimate of 4 fF from a floorplan sketch, in place of 1 fF.
- **Ring settled over many periods with load units on.** Two causes, both seen in ring-alone runs with the plate capacitances added to the old schematic. First, an enabled unit's switch (lvt, l = 0.15) passed only 28 pA at 10 mV with 0.4 V of gate drive at ss_0, so with the 8-unit MIM its time constant was about 43 us, a quarter of a period. The enabled plate swung with its node, and its mean level moved at subthreshold currents: code 0x08f at ss_0 ran periods of 695, 1179, 1232 and 1233 us and had not settled after 5 ms. At l = 0.8 the switch passes 1.5 nA at 10 mV, because the short device's halo implants raise its threshold. Second, a disabled plate that starts at the wrong level is driven below VSS and creeps back through its switch: the fastest code at ss_0 was still moving after 2.5 ms. An lvt NMOS (l = 0.5) now pins every disabled plate to its node, gated by the load bit inverted, and the unit settles in its first period.
- **Pins too slow to turn on with standard-threshold inverters.** With an l = 1 standard PMOS the inverted load bit took milliseconds to rise at ss_0, and every bench starts the circuit from rest. The inverters use an lvt PMOS at l = 4, which leaks about 0.1 nA at ff_70 with its bit set and passes 170 pA at ss_0.
- **Range not restored by scaling the footer and the load together.** With the plates counted, a footer of twice the units and twice the load gave 4.06 kHz at the fastest code at ss_0, and three times 3.72 kHz, because the PMOS and then the header limit the rising edge. A 4-bit drive field on an 8-unit base with legs of 2 to 16 units and a w = 4 header gave 5.88 kHz, which meets the range row with little margin for mismatch. A fifth drive bit (a 32-unit leg) gives 7.13 kHz.
- **Slowest code stalled at ff_70 and 0.60 V with a w = 0.84 stage PMOS.** Its leakage at zero gate drive out-ran the 8-unit base, and the ring nodes stuck between 0.38 and 0.59 V. The PMOS is w = 0.63, which leaks about 2 nA against 5.1 nA for the base.
- **Planted pull-down fault no longer caught.** The planted fault that writes the DLS pull-down at w = 20 failed clock_trimmed at ss_0 on the first ring. With the plates and wiring on every node it leaves the fastest code at ss_0 at 7.15 kHz against 7.13 kHz, and the slowest at ff_70 and 0.60 V at 3.55 against 3.62 kHz, so trim_range does not see it. The design is not made weaker to catch it. It stays planted and is listed as a miss on the pending list, and a second ring fault (header_length, the native header at l = 9 for 0.9) fails trim_range at ss_0 with a fastest code near 1 kHz.

## Layout

- **PMOS source shorted to its n-tap in the first device cell.** The n-tap strip was placed over the end of the PMOS source bus, so LVS found the ports SP and VIN shorted. The tap now sits 0.4 um above the bus, and every well tap in the core is drawn clear of the device buses.
- **No room for two stubs on a single-finger device.** The clock generator's met2 stubs were first placed from the middle of each bus outwards. On a 1.08 um bus of a single-finger NMOS (the NAND's series pair) the first stub took the middle and the second found no place 0.6 um away. Stubs are now tried from the end of the bus nearer the axis, which also keeps the two halves mirrored.
- **Merged via2 cuts (KLayout via2.1a_b).** Two stubs of the same net landed 0.35 um apart on one track, and their via2 cuts overlapped into one oversized cut. Every stub now keeps 0.6 um from every other one, unless both sit at exactly the same x (two gate pads of one net above each other), where the cuts coincide.
- **No room for the body stub of a short PMOS.** With the output PMOS at l = 0.7 instead of 2, its diffusion is 1.3 um narrower, and the drain, source, gate and body stubs no longer fitted 0.6 um apart over it. The PMOS's n-tap now reaches over its gate pad, so the body and the gate (one net) share the gate's stub. The left half then failed alone, because its stub positions were the right half's grid read backwards and missed the gate pad's x by 20 nm. Stub positions are now counted from the end nearer the axis on both sides, so the halves are exact mirror images.
- **Untied substrate in the array's extraction.** The array alone had no substrate contact, so the extraction named the substrate untied_substrate and split the ground parasitics between it and VSS. A p-tap under the array's VSS end, stacked to met3, makes the substrate VSS.
- **Whole-circuit benches four times slower on the extracted core.** Magic writes each gate of a multi-finger device as a device of its own, 262 MOS devices against the schematic's 28, and the fastest trim probe took 96 CPU seconds against 22 s. At that rate the sign-off run would pass CI's time limit. `layout/fingers.py` merges the parallel fingers of the extraction back into one device each (w, junction areas and perimeters added, nf counted), keeps every extracted capacitor, and the whole-circuit configuration simulates that netlist. The same probe then took 23 s.
- **Dead time over 1% of the period at ss_0 on the extracted core.** The whole-circuit clock bench gave 1.01% at ss_0 and 1.10% in mismatch sample 4, against 0.78% on the schematic with estimates. A run of the extracted core with a 5 kHz clock, dropping the extracted capacitors net by net, put 0.37 us of the 0.44 us increase on the NAND outputs qa and qb, which carry about 22 fF of wiring against an estimate of 3 fF, partly coupled to nets that swing the other way. The NAND series NMOS went from 6 um to 8 um, which gives 1.68 us (0.84%) at ss_0 in the same run and leaves the least dead time at ff_70 and 0.60 V at 8 ns.
- **Drawn ring too slow at ss_0 in its first cut.** The first drawn ring put stages and load fields in 62 um cells, so each ring node ran across a whole stage head (A or Y on met3) and along a met4 track over bare substrate through its field. Extracted, a node carried 15.4 fF to VSS and 19.3 fF to its own bottom plates, against the schematic's 4 fF wire estimate, and the fastest code at ss_0 and 0.40 V ran 4.76 kHz against the 5.5 kHz that trim_range needs (ring alone, `python3 benches/bench.py ring_range --corner ss_0`). Dropping capacitors from the extracted netlist put the loss on the node's capacitance to VSS: without the node-to-plate couplings the code ran 4.99 kHz, with every node capacitor halved 6.06 kHz. The cells went to a 32 um pitch, with a narrow stage head and the field's node carried by the largest unit's own top plate. A node now carries 4.3 to 5.3 fF to VSS and the fastest code runs 7.00 kHz (same bench).
- **The ring's configuration could not extract its own cell.** `signoff extract` on a configuration whose cell names a merged netlist (`extracted`) refuses to run until that file exists, and `make extract` writes it from the extraction. Extraction now reads layout/extract.toml, which lists the three drawn cells without a merged netlist and is not a sign-off configuration.
- **CLK coupled 12.7 fF into a load-bit line.** In the first assembled macro the CLK bus line ran beside K5 along the ring's bus and on to the core, and K5 is held only by an inverter whose PMOS is 4 um long. CLK is now the outermost bus line, beside VIN alone, and its stub in the interface cell keeps two pitches from K5's, which leaves 5.4 fF along the stubs' 226 um.
- **Macro LVS split VSS after the ring narrowed.** With 32 um cells the ring ended left of the strap that carries its VSS line up into the clock generator's rail, so the ring's VSS and the core's were two nets. The macro script now carries the ring's VSS line out to the strap.
- **Plate high times 16 points apart at ss_0 on the drawn macro.** The drawn CLK route carries 52 fF (the interface's stub up the 226 um cell, the ring's bus and the wire to the core) against about 17 fF in the schematic with its estimates. With the CLK inverter at w = 0.84 and 1, its slow edges at ss_0 left PH1 high 57.3% and PH2 41.1% of the period, a ring-to-plate delay of 15.9% and a worst dead time of 1.07% of the period in one mismatch sample (CI run of commit 899f525). At twice its width (PMOS 1.68/0.8, NMOS 2/0.15) the nominal ss_0 clock bench gave 46.9% and 51.5%, a delay of 10.1% and a dead time of 0.79% (outside signoff), but in the next CI run (commit 0b5c6dd) mismatch sample 3 at ss_0 lost its clock at the fastest code: the ring ran, while S1 swung only from 0.154 to 0.412 V, because the narrow first inverter could no longer pull the doubled load low, and CLK stayed under 0.06 V. The inverter is back at its first width and the imbalance stands, written in the README and the datasheet. Widening the first inverter as well would load N0 and raise its crowbar current, and was not tried.
- **Core testbench measures found nothing.** The measures in the deck's control block named .param values (tstop, period), which a control block cannot see. The measure windows are now written out in seconds.

## Benches

- **Model parameter check stopped the first whole-circuit run.** The shared ngspice library reads .spiceinit from the process's working folder, not from the run folder, so `ng_nomodcheck` and the HSPICE compatibility mode were missing and a clock-generator PMOS bin failed its check. The bench session now issues those settings itself before the deck is loaded.
- **A probe at the fastest trim code cost 54 CPU seconds.** A 1.5 ms probe at 155 kHz holds hundreds of plate edges. Probes now run a 0.25 ms window first and keep it when it already holds five whole periods.
- **Plates seemed to overlap by 0.4 ns at ff_70 in the clock bench.** The main run used the default time step, so the plate edges of 20 to 60 ns were under-resolved and the both-low gap was read from interpolated points. Overlap and dead time now come from a separate short run with a 10 ns maximum step, measured from interpolated crossings of each plate. At ff_70 this gives no overlap and a least dead time of 63 ns (run: `python3 benches/bench.py clock --corner ff_70`).

- **Clock read before the ring settled.** Every probe and the clock figure averaged all periods after the first, in runs of 0.25 to 1.5 ms from rest. At ss process and 27 C code 139 read 4.52 kHz, while its periods ran 21, 26, 170, 276, 288 and 284 us and settled at 283 us (3.54 kHz, `make mismatch-records`, settling run on the ring before its mend). The search preferred it to code 140, which settles at 4.71 kHz. The clock is now read from the settled tail of a run, the longest run of whole periods at the end that lies within 1% of its own mean and holds at least four periods. A probe that has not settled is run again from rest in a longer window (20 us, 0.25, 1.5 and 4 ms), one that still moves at 4 ms fails the bench, and one with fewer than four periods at 4 ms counts as below every target.
- **Settled periods jittered by 1.5% at 2.4 MHz.** At ff_70 and 0.60 V the fastest code's periods scattered by 1.5% over four periods in a 20 us window, so the probe ran on into ever longer windows and took over ten minutes. The time step was bounded only by the 2 us print step, and the crossings were interpolated across the plates' current spikes. With the step bounded to 4 ns the last four periods lie within 0.03%, and at 20 ns within 0.23% at the 1.3 MHz fastest code of the present ring. Every settling window now bounds its step to a 1000th of its length. That was still too coarse in long windows: the ff_70 trim record stopped at code 384 (18.4 kHz), whose periods spread 1.2% in the 4 ms window with a 4 us step. A window now also bounds its step to a 200th of the period that the previous window showed, and the code settles in 1.5 ms.
- **Largest trim step read as 4.31x at tt_27.** The first step measure counted the pair where the drive field wraps into the next load (load 18 at the slowest drive against load 19 at the fastest), which runs the wrong way because the two fields overlap, and the search never lands between those codes. Such a wrap pair is now skipped, while a wrong-way pair inside the drive field still counts, and the tt_27 step reads 1.034x from the same record.
- **Plate run refused at ss_0 and 0.60 V.** The first sign-off run with settled readings failed clock_0v60 and plate_overlap_0v60 at ss_0 with "transient stopped at 0.00040139 s of 0.00040139 s". The plate run now starts at the first settled period, an arbitrary instant, and the session wrote its stop to ngspice with six digits, which rounded it down by more than the session's length check allows. The session now writes every time to ngspice at full precision, with a test whose stop loses 1.2e-6 of itself when rounded.
- **Slow probes read out of order at ss_0.** A probe accepts a last window with only two to four periods, one of which can still be a start-up period. At ss_0 the code with load 8 and drive 15 read 2.05 kHz while loads 5 to 7 were bounded below 1.33 kHz (trim record at ss_0). Those codes lie far below 5 kHz, so no search was affected. It was left then, because a longer slow window costs every search at ss_0, and is now mended by the settled readings above: a code with fewer than four settled periods in 4 ms is bounded. The trim curve marks bounded points.
- **Loaded output unsettled at a slow clock.** At tt and 0 C with the code trimmed at 27 C the clock is 1.40 kHz, and the 8 ms loaded run read 0.711 V while still falling 3.2 mV every 2 ms. The temperature records repeat a run for 32 ms when it drifts more than 1 mV. The loaded bench prints its drift, which is 0.54 mV or less at the three corners (CI run of commit 35e9414).
- **Clock of the loaded run read 1.04% unsettled at ff_70.** The 8 ms main runs of the loaded, unloaded and no-load benches had only the 2 us print step as their bound, 1% of a 5 kHz period, and with the 3/0.7 output PMOS the loaded run at ff_70 read its last four periods 1.04% apart. The main runs now bound their step by a 200th of the searched period too, as the probes do.
- **Settled output wandered by 1.5 mV at ff and 70 C.** On the one_trim bench an ff die at 70 C (19.8 kHz) showed a ten-period drift of -0.97 mV after 80 periods against a bound of 1 mV. Over 400 periods its period mean wandered between 0.7840 and 0.7868 V with no trend, which is the simulator's relative tolerance (1e-3 by default, 0.8 mV at this output) accumulating on the 470 pF load. With reltol at 3e-4 the mean sits at 0.78424 V from the 60th period on, within a few uV, and at 1e-4 it is the same. The one_trim run from rest now sets reltol to 3e-4, which costs it about 1.7 times the CPU time. The other benches keep the default, since their margins are tens of millivolts.
- **Loaded bench failed at ss_0 on the drawn ring.** A slow probe (code 159, 1.54 kHz) held exactly four whole periods in its last 4 ms window, the first of them a start-up period of 511 us against 649 us, so its last four periods read 22% apart and the bench stopped as unsettled. The first whole period from rest is now never counted, so such a probe is bounded, and a test holds both cases.
- **Ring tables stopped on the extracted ring.** `tables/spread.py` read the interface's supply current from its PMOS devices by their schematic names, which the extraction renames. It now finds them by their gates (N0 and S1). Its text also had the range limits swapped (at least 4.5 kHz needed, at most 5.5 allowed) and now gives 5.5 and 4.5.
- **Drop-out record read past the end of its run.** The drop-out record reads the output 20 ms after the TEG falls, and ngspice may end a run a rounding error short of its stop, which the session's length check allows. The reads at ss_0 and tt_27 fell outside the waveform and the runs failed. The run now goes 10 us past its last read.
- **Drop-out record started from an output still rising.** After 40 periods from the preset the tt_27 output still rose 1.2 mV over its last ten periods before the fall. The record now settles for 100 periods (0.46 mV).
- **The trim search needs a measurable fastest code.** With 90 fF more on CLK (a fault candidate, not the design), the output inverter stops swinging CLK at the fastest code (about 200 kHz at tt_27), the search reports trim_above_range, and the bench ends in an error. On the design CLK swings at the fastest code at every corner. Not fixed: a bench that cannot run fails, which is the right outcome there.

## Second stage

- **Idle second stage drew 210 nA at ff_70.** With the first header (w = 100, twice a final PMOS) the loaded bench's input current at ff_70 rose from 607 to 817 nA with EN2 low (CI run of commit 3d61e54), while the locked no-load row at tt_27 rose only from 27.9 to 30.4 nA. The header's rail settled at 0.36 V, so the final PMOS pair stayed near zero bias and leaked almost as without a header (operating point of the second stage alone with EN2 low: 210 nA at ff_70, 1.9 nA at tt_27). At w = 20 the rail sinks to 0.32 V at ff_70 and the pair's reverse bias cuts that to 66 and 0.6 nA. The narrower header slows a plate's rise, which costs VOUT2 1.0 mV at ss_0, 0.6 mV at 0.30 V and tt_27 and 1.4 mV at ff_70 (VOUT2 bench outside signoff).
- **VOUT2 runs ended unsettled.** The first VOUT2 bench ran five slow time constants of the VOUT and 470 pF ladder, taken from the chained model's output resistances (1.1 ms at tt_27 and 0.40 V), and repeated an unsettled run once at twice the length. VOUT2 still drifted 6.3 mV over the last 2 ms after 11.7 ms at tt_27, 2.9 mV after 51 ms at ss_0 and 4.0 mV after 53 ms at 0.30 V (`benches/vout2.py` outside signoff, schematic second stage without a reservoir). Two things were wrong. The model's output resistance is a chord, load over droop, while the ladder's tail follows the slope, which at 0.30 V is about twice as steep (the tail's time constant was 11 ms against 5.3 ms estimated). And the start from rest is slower than the ladder, because both stages' switches start far from their settled bias: at tt_27 and 0.40 V VOUT2 stays 29 mV short after 8 ms and then closes in with a 1.3 ms time constant. The ladder's time constant now comes from the model's slope at the load, and the run halts at five of them, then every half of one, until the drift over its last 2 ms is 0.5 mV or less, and at 25 at most. ngspice's stop and resume carry one run on, so no run is repeated from rest.
- **CI took 2257 s with the second stage.** The first sign-off run with the second stage (commit 36d8fc8) passed, but took 2257 s against the 30-minute aim, 1666 s of it in the spec check and 559 s in the faults. The planted second-stage fault ran its VOUT2 run at ss_0 to 25 time constants (107 ms), because a stage that delivers nothing never settles, and every plate run of the clock and model benches stepped by 10 ns, although only ff_70 has dead times of tens of ns (1.58 us at ss_0, 0.26 us at tt_27). A VOUT2 run now ends at its first check once VOUT2 is not above VOUT, each plate run steps by a fifth of the least dead time that its main run showed (41 ns at tt_27, 100 ns at ss_0, 10 to 100 ns), a probe skips the windows that a faster code already probed shows cannot hold three edges (its reading is unchanged), the second-stage rows are queued first among the project's rows, and the three small configurations run beside the whole circuit's. The clock bench at ss_0 fell from 101 to 13 CPU seconds in its plate run with the same figures to 0.1%, and at tt_27 from 81 to 23 s.
- **VOUT2 record at ss_0 and 0.30 V did not finish.** On the word searched at 27 C an ss die at 0 C and 0.30 V runs its clock under 0.75 kHz, and the ladder's estimated time constant was 39 ms, so the run's first check lay at 196 ms. After 65 CPU minutes it had not reached it, and it was stopped. The record keeps that as a miss with its reason, written by `vout2.write_record` by hand. The 0.30 V figures at ss_0 are a stretch in the design plan, and the first stage does not pump there on this word.
- **The planted second-stage fault first stopped the VOUT2 bench.** With both second plates on PH1 the chained model reads half of each period as both-low time and found no solution at tt_27 and ff_70, and the bench ended in an error, which signoff does not count as a catch. The bench now prints the transistors' figures whatever the model does, and prints no model figure where the model has no solution, so model2_agreement fails there instead. A first candidate fault, the second doubler instanced with its input on VIN, stopped the second stage's block run (its input source no longer reached the switches) and was not kept.
- **Chained model refused a negative input current.** The second stage's block run read -4.8 pA at its input at tt_27, because the off device of the input pair leaks from the high flying node back into VOUT. That charge returns to VOUT, so the chain now accepts a negative input current and refuses only a second stage that would feed VOUT on balance.
- **Unloaded VOUT2 records had no model figure.** The chain refused any run where the load and the second stage's input current summed below zero, which the unloaded records (-0.3 pA at ss_0, -98 pA at ff_70 and 0.60 V) did, although the second stage's high-side loss still drew from VOUT. It now refuses only a balance that would feed VOUT once that loss is counted.
- **Second flying capacitance read 15% low.** In the second stage's block run the high plate was held by its driver through the EN2 header, and at 10 kHz at ss_0 their on-resistance took 15% off the flying node's capacitance (66.6 against 78.4 pF), so the model's second stage resistance was 18% high and its VOUT2 16.6 mV low. The block run now holds both second plates by sources. The first stage's block run had the same bias through the clock generator's final PMOS, 14% at ss_0 (78.4 against 91.6 pF). The locked model row did not show it, because at 5 kHz the switches' settling sets most of the first stage's output resistance (1.37 mV at ss_0 in the CI run of commit fc7785f, 0.16 mV with the capacitance read at 100 Hz in the CI run of commit 9b14046). Both capacitances are now read at 100 Hz.

## Model

- **Model 18 mV high at tt_27 from the plate swing.** The model bench first took the plate swing as the peak-to-peak of PH1, which includes the overshoot at each edge (0.420 V against 0.400 V). It then took the 25th and 75th percentiles of the settled plate waveform, and the tt_27 error fell to 1.2 mV (model bench outside signoff, extracted core). Those both fall on the high plateau where the plate's duty is 0.67 (ff_70 at 0.60 V, in the model records), which gave a swing of zero. The swing is now the median above mid-swing less the median below it.
- **Flying capacitance read 20% low at 0.60 V.** The plate-to-node gain was read as the real part of the node's response at 1 MHz, where at 0.60 V the strong switches still carry a fifth of the node current (gain 0.78 at tt_27 against 0.977). It is now read at 100 MHz as the inverse of the real part of 1/v, which drops the conductance term.
- **Model fell through VIN at ss_0.** The first model used each switch's small-signal conductance at a gate drive of VOUT - VIN with two exponential settlings. At ss_0 that moved only 56% of the settled charge per half period, the output resistance rose as the output fell, and the fixed point ran down to 0.38 V at 10 nA, where the transistors hold 0.760 V. Each switch's gate is the other flying node, which at the start of a half period sits beyond VOUT or VIN by the excess and the deficit, so the drive is VOUT - VIN plus both. The model now steps through the half period with that drive, and gives 0.760 V at ss_0.
- **Model knee early at ss_0.** With a weak-inversion drop law that saturates at a few thermal voltages, the model found no output above 17 nA at ss_0. The loaded transient at ss_0 is still at 0.705 V after 12 ms at 20 nA (falling 1.2 mV in its last 2 ms) and falls through 0.56 V at 30 nA (12 ms from 2 VIN - 60 mV at code 1, outside signoff). The switches gain current at large drops (drain-induced barrier lowering, and the NMOS body forward biased by the deficit), which that law leaves out. The model bench now measures each switch's drop law at drops of 5 to 80 mV on the frozen core, and the model gives 0.701 V at 20 nA and no output above 21.5 nA at ss_0.
- **Model records stopped at ss_0 and 0.30 V.** On the ring with plate capacitances the trimmed code at ss_0 runs near 1 kHz at 0.30 V, an input of `make model-records`, and the model bench's clock windows of 1.5 and 4 ms held fewer than four settled periods, so the bench failed there. A 16 ms window now follows them, which a clock at 0.40 V never reaches. Its loaded transient had only the 2 us print step as its bound too, which the main benches showed can read a settled 5 kHz clock as unsettled, and it is now bounded by a 200th of the period.
- **Model records stopped at the first point with no solution.** `model/sweeps.py` solved every input, clock and flying capacitance and ended at ff_70 and 0.60 V, where the plate swing read as zero left no output above VIN. Each point that does not solve is now printed and left out of its record, and the load sweep ends at the first load that does not solve.
