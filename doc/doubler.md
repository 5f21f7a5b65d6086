# Doubler and capacitor array

The doubler is a cross-coupled pair of flying capacitors. While PH1 is low, FLYA is charged to VIN through the NMOS whose gate sits on FLYB. Meanwhile PH2 lifts FLYB to about twice VIN, and FLYB passes its charge to VOUT through the PMOS whose gate sits on FLYA. The next half period swaps the roles. The switches are driven by the flying nodes themselves, so the block needs no clock of its own.

Every switch sees about 0.4 V of drive and runs in weak inversion, and each pair is biased to suit that:

- The input pair (nfet_01v8_lvt, W/L = 8/0.5) sits in one isolated p-well in deep n-well. The p-well and the deep n-well are both tied to VIN, so the source-side junction is never forward biased and the vertical NPN formed with the deep n-well stays off. With its body on the grounded substrate the same device conducts 8 times less at ss_0 (7.3 nA against 62 nA with 50 mV across). We chose L = 0.5 um because this kit's lvt NMOS shows a reverse short-channel effect, and shorter channels conduct less at ss_0.
- The output pair (pfet_01v8_lvt, W/L = 3/0.7) is dynamic-threshold, with each n-well tied to its own gate. The well of the conducting device is then forward biased by about 0.35 V against its source, which lowers the threshold. The well of the off device sits at its source.

The output pair's gate drive is only the plate swing, so it runs in weak inversion and stops delivering once the high flying node has fallen a few tens of millivolts. Its charge per half period therefore grows with the flying capacitance and only with the logarithm of its width. That sets the pump's current when the clock is slow, which it is for a die trimmed at 27 C and run at 0 C (1.35 kHz at ss). The array and the pair are sized for that case: 78 pF a side and L = 0.7 um carry an ss die at 0 C from rest to 0.60 V in 15.6 ms into 470 pF and 10 nA, where 40 pF and L = 2 um reached only 0.51 V after 111 ms (one_trim bench, extracted core, failure notes).

The capacitor array has two groups of 32 cap_mim_m3_1 units of 35 x 35 um (78.4 pF a side), each unit its own instance so that the mismatch draws are independent. The top plate (capm, model terminal c0) is on FLYA or FLYB and the metal3 bottom plate (c1) on PH1 or PH2. caparray.spice is written by caparray.py.

## Ports

| Subcircuit | Port | Function |
|---|---|---|
| doubler | VIN | input, p-well and deep n-well |
| | VOUT | output |
| | FLYA, FLYB | flying capacitor top plates |
| | VSS | substrate |
| caparray | FLYA, FLYB | top plates |
| | PH1, PH2 | bottom plates, driven by the clock generator |
| | VSS | substrate, for the estimated parasitics only |

## Parasitics

The drawn core carries its wiring and well capacitance in its extraction (see the layout note), so the doubler and the array have no estimates of their own. The block testbenches add the estimates below themselves, and the results in this note were made with them:

| Item | Value | Basis |
|---|---|---|
| Bottom plate to substrate, each array | 0.5 pF | metal3 area and fringe of 32 plates plus straps, at the earlier 25 um units |
| Top-plate wiring to substrate, each array | 60 fF | about 400 um of metal4 strap |
| N-well of each PMOS to substrate | 8 fF | 5 x 6 um well |
| Deep n-well to substrate | kit ps2dn diode, 118 um2, 45 um | the drawn deep n-well, 8.4 x 14.2 um |

The extraction of the present array gives 0.87 pF on each bottom plate and 0.21 pF on each top plate, with 0.42 pF between the two top plates (0.53, 0.16 and 0.30 pF with the earlier 25 um units). The p-well to deep n-well junction is shorted by the common tie to VIN and is left out. Magic extracts no diode for the deep n-well, so its leakage is a kit diode at the top level (circuits/badstep.spice). Kit junction diodes must keep their anode on VSS. Their series resistance scales down to picoohms at these areas, and with the anode at 0.4 V ngspice resolves that conductance only to microamps, which showed up as a false input current of 5.5 uA. The results below were run before the layout existed, with a 280 um2 deep n-well diode in the doubler, and were not run again with the drawn area. They were also made with the earlier array of 40 pF a side and the output pair at W/L = 3/2, and were not run again for the present sizes. The whole-circuit rows of the README hold the present sizes.

## Results

The testbenches are in benches/blocks and run from a folder that holds header.spice (from kit.py) and copies of the two circuit files. The plates are driven through 3 kohm by complementary 0 to VIN PWL squares with 3 us edges and 1 us in which both plates are below mid-swing. VIN is fed through 10 ohm, and VOUT drives 470 pF and, when loaded, 10 nA. Every steady-state run starts from the final output of an identical pre-run and lasts 8 ms. All runs are at 0.40 V unless noted. The model section comes from kit.py at each corner.

Steady state, doubler_tran.sp:

| Corner | Clock (kHz) | Loaded VOUT, least (V) | Drift over 2 ms (mV) | Ripple (mV) | Unloaded ratio | No-load current from VIN (nA) | No-load plate drive current (nA) |
|---|---|---|---|---|---|---|---|
| ss_0 | 3.75 | 0.763 | -0.01 | 1.0 | 1.995 | 0.00 | 2.2 |
| ss_0 | 5 | 0.770 | 0.00 | 0.7 | 1.995 | 0.00 | 2.9 |
| tt_27 | 3.75 | 0.760 | -0.02 | 2.7 | 1.978 | 0.00 | 5.3 |
| tt_27 | 5 | 0.768 | -0.01 | 2.2 | 1.978 | 0.00 | 7.0 |
| ff_70 | 3.75 | 0.735 | -0.02 | 5.2 | 1.916 | 0.01 | 14.1 |
| ff_70 | 5 | 0.743 | 0.00 | 4.7 | 1.919 | 0.01 | 18.4 |
| ss_70 | 3.75 | 0.763 | -0.01 | 2.7 | 1.973 | 0.01 | 6.1 |
| ff_0 | 3.75 | 0.753 | -0.02 | 3.2 | 1.967 | 0.00 | 6.6 |
| ss_0_rclow | 3.75 | 0.755 | 0.01 | 1.1 | 1.994 | 0.00 | 2.2 |
| ff_70_rchigh | 3.75 | 0.745 | 0.00 | 5.5 | 1.930 | 0.02 | 15.2 |
| ss_0, 0.60 V | 3.75 | 1.147 | 0.00 | 5.6 | 1.955 | 0.00 | 15.7 |
| ff_70, 0.60 V | 3.75 | 1.057 | 0.00 | 11.8 | 1.801 | 0.01 | 42.6 |
| ss_0_rclow, 0.60 V | 3.75 | 1.137 | 0.03 | 5.3 | 1.946 | 0.00 | 14.9 |
| ff_70_rchigh, 0.60 V | 3.75 | 1.069 | -0.01 | 13.4 | 1.818 | 0.01 | 49.9 |

The plate drive current is the charge that the two plate sources deliver, averaged over whole periods. On the chip the clock generator draws it from VIN.

The ss_0_rclow and ff_70_rchigh rows cross the devices with the passives. ss_0_rclow puts ss devices at 0 C with res and cap low, so one array is 35.8 pF, and ff_70_rchigh puts ff devices at 70 C with res and cap high, so one array is 45.5 pF (doubler_caparray.sp at each corner). Every row meets its limit. The smaller array costs the loaded output 8 mV at ss_0_rclow against ss_0, and the larger one gains 10 mV at ff_70_rchigh against ff_70. Each row is one pre-run and one 8 ms run of doubler_tran.sp, loaded (iload=10n) and unloaded (iload=0), with vout0 of the second run set to the pre-run's output at 8 ms:

```
python3 benches/kit.py CORNER VDD > header.spice    # CORNER ss_0_rclow or ff_70_rchigh, VDD 0.40 or 0.60
ngspice -b doubler_tran.sp                            # pre-run, freq=3.75k, vout0=0.75
ngspice -b doubler_tran.sp                            # run, vout0 from the pre-run
```

Switches, doubler_switch.sp. On-resistance is taken with 50 mV across the conducting device and its gate at the opposite flying level. Leakage and junction currents are taken in the hold state, with FLYA at VIN and FLYB and VOUT at 0.74 V, the loaded output at ff_70.

| Figure | ss_0 | tt_27 | ff_70 |
|---|---|---|---|
| NMOS on-resistance | 0.81 Mohm | 0.20 Mohm | 51 kohm |
| PMOS on-resistance | 1.45 Mohm | 0.26 Mohm | 0.10 Mohm |
| Off PMOS leakage, VOUT to FLYA | 0.05 pA | 6.4 pA | 0.79 nA |
| On PMOS drain junction, VOUT to well | 0.36 pA | 5.7 pA | 0.20 nA |
| On PMOS source junction, FLYB to well | 0.36 pA | 5.7 pA | 0.20 nA |
| Off NMOS leakage, FLYB to VIN | 0.33 pA | 4.8 pA | 0.10 nA |
| Total loss from VOUT and the high flying node | 1.1 pA | 22 pA | 1.29 nA |
| On PMOS junctions while conducting (0.8 V source) | 2.9 pA | 39 pA | 1.15 nA |

Capacitor array, doubler_caparray.sp: one array is 45.5 pF at ss_0, 40.5 pF at tt_27 and 35.8 pF at ff_70.

Start-up, doubler_startup.sp, from rest with a 10 us input ramp, 470 pF and no load, the clock running from the start:

| Corner | Input (V) | Output reaches 0.60 V (ms) | Output reaches 1.5 VIN (ms) | Output at 20 ms (V) |
|---|---|---|---|---|
| ss_0 | 0.40 | 12.1 | 12.1 | 0.795 |
| tt_27 | 0.40 | 5.7 | 5.7 | 0.791 |
| ff_70 | 0.40 | 3.9 | 3.9 | 0.766 |
| tt_27 | 0.30 | not reached | 9.1 | 0.597 |
| ss_0_rclow | 0.40 | 13.9 | 13.9 | 0.778 |
| ss_0_rclow | 0.60 | 4.2 | 6.3 | 1.168 |
| ff_70_rchigh | 0.40 | 3.2 | 3.2 | 0.772 |
| ff_70_rchigh | 0.60 | 1.8 | 2.8 | 1.091 |

The ss_0_rclow and ff_70_rchigh rows were run with `ngspice -b doubler_startup.sp` at 3.75 kHz over a header from `python3 benches/kit.py CORNER VDD`. All of them reach 0.60 V within 20 ms. At ss_0_rclow and 0.40 V the block takes 13.9 ms, 1.8 ms more than at ss_0, because the array is smaller, so the ring's own start-up must fit in the remaining 6.1 ms there.

The longest single run (start-up at ss_0) took 3.1 CPU seconds.

## Sizing the output pair

The output pair sets the worst loaded output, at ff_70, through the dead time. While both plates are low, both flying nodes sit at VIN, so both PMOS devices conduct from VOUT back into them. At ff_70 a 2/1 device pair costs the output 19 mV for each microsecond of dead time. Settling matters much less at 10 nA. Going from 2/1 to 2/2 lowers the ss_0 output by only 7 mV, although the time constant approaches a half period. The limit on the other side is start-up at ss_0, where the PMOS is current-limited while VOUT is below VIN.

| PMOS W/L | Loaded VOUT at ff_70 (V) | Loaded VOUT at ss_0 (V) | Start-up to 0.60 V at ss_0 (ms) |
|---|---|---|---|
| 2/1 | 0.724 | 0.765 | 9.7 |
| 2.5/1.5 | 0.732 | 0.764 | 11.6 |
| 3/2 (chosen) | 0.735 | 0.763 | 12.1 |
| 2/2 | 0.741 | 0.758 | 14.9 |

At ff_70 with 3/2, the loaded output is 0.742 V with a dead time of 0.5 us, 0.735 V at 1 us and 0.720 V at 2 us. The clock generator's dead time at ff_70 is therefore worth about 15 mV per microsecond here.

The table is from the block testbench with the earlier 40 pF array, where 3/2 was chosen. The pair is now 3/0.7, because a die trimmed at 27 C runs its clock 3.7 times slower at 0 C and the start-up from rest then rests on this pair (see the start of this note). The clock generator's dead time at ff_70 is tens of nanoseconds, so the shorter pair's reverse conduction in it costs little. On the extracted core the loaded output at ff_70 is 0.772 V with 3/0.7 (loaded bench outside signoff), and the sign-off figures are in the README.

## Vertical PNP of the output pair

The p+ source and drain of each output PMOS sit in its n-well over the p-substrate, which is the kit's vertical PNP (sky130_fd_pr__pnp_05v5), and the MOS model does not carry it. While a PMOS conducts, its source and drain are about VIN above its well, which sits on the low flying node, so the emitter junction is forward biased by about VIN and the collector current flows into the substrate. The off device's well sits on the high flying node, so its junctions are reverse biased.

doubler_pnp.sp is doubler_tran.sp with one kit PNP at each of the four p+ junctions, emitter on the junction, base on that device's well (its gate net) and collector on VSS through a 0 V source that measures the substrate current. The kit's PNP has a fixed 0.68 x 0.68 um emitter (0.4624 um2) and no area parameter, and its mult parameter scales only the mismatch, so each junction of 0.87 um2 (ad, as) is matched with the instance multiplier, m = 1.88. The emitter-base diode is then counted twice, once in the MOS model, which overstates the base current by about 1/bf.

At ff_70 and 3.75 kHz, over a header from `python3 benches/kit.py ff_70 VDD`, without the PNPs (`ngspice -b doubler_tran.sp`) and with them (`ngspice -b doubler_pnp.sp`), each a pre-run and an 8 ms run as above:

| Input (V) | Loaded VOUT, least (V) | Unloaded ratio | Substrate current, loaded and unloaded (nA) | No-load current from VIN (nA) |
|---|---|---|---|---|
| 0.40, without | 0.735 | 1.916 | | 0.01 |
| 0.40, with | 0.734 | 1.914 | 0.11, 0.24 | 0.25 |
| 0.60, without | 1.056 | 1.801 | | 0.01 |
| 0.60, with | 1.047 | 1.781 | 5.5, 7.9 | 7.9 |

At 0.40 V the PNPs cost 0.5 mV of loaded output and 0.002 of ratio, so the pair was not changed. At 0.60 V the forward bias is 0.2 V larger and the loss grows to 9.9 mV and 0.021 of ratio, which leaves the ratio 0.031 above its limit. The saturation currents of the kit's 0.68 um and 3.4 um PNPs differ by 5.1 times, close to their perimeter ratio of 5 rather than their area ratio of 25, and the drawn junction perimeter (6.58 um, pd and ps) is 2.42 times the kit emitter's. With pnpm set to 2.42 in doubler_pnp.sp, the 0.40 V loaded output is 0.734 V and the 0.60 V ratio 1.776. At 0.60 V the substrate current also appears as no-load input current, 7.9 nA at ff_70.

## Second doubler

The second stage (circuits/stage2.spice) reuses the doubler and the array unchanged, with VOUT on the doubler's input port, so its input pair sits in a p-well at VOUT and its deep n-well is on VOUT too. Its plates swing 0 to VIN from the second drivers, which follow PH1 and PH2 through a NAND with EN2 and a final inverter sized as the first stage's, on a rail behind a 20 um header that EN2 turns off. The NAND pulls its output up promptly and down through two series NMOS, and the header slows the final PMOS, so a second plate falls with its first plate and rises later. The second plates keep more than the first plates' dead time: 3.36 against 1.58 us at ss_0, 0.37 against 0.26 us at tt_27 and 77 against 57 ns at ff_70 (clock bench, CI run of commit 9b14046). Eight more 35 x 35 um units (19.6 pF) sit on VOUT as its reservoir. VOUT only passes charge from one stage to the next within a phase, and with no reservoir it dipped by up to 70 mV at a plate edge (10 mV with it) while VOUT2 moved by less than 0.5 mV (tt_27, ngspice runs outside the benches).

Until the stage is drawn it carries the first array's extracted parasitics as its estimates: 0.87 pF from each bottom plate to the substrate, 0.33 pF between the bottom plates, 0.21 pF from each top plate to the substrate, 0.42 pF between the top plates, 3.44 pF of fringe beside each MIM, and the first doubler's deep n-well as a kit diode on VOUT.

The junctions of the second doubler see these biases in the VOUT2 runs from rest (`make stage2-records` on the circuit of commit 9b14046, EN2 high, schematic second stage beside the extracted ring and core). The first column is the worst over the whole run, which holds the start from rest, and the second the worst over the last period. Forward biases are positive.

| Junction or pair of terminals | 0.40 V, 10 nA, ss_0 | 0.60 V, no load, ss_0 | 0.60 V, no load, ff_70 |
|---|---|---|---|
| Input pair n+ to p-well at VOUT, forward (mV) | 314, 43 | 425, 1 | 732, 23 |
| Output pair p+ to its n-well on the other flying node, forward (mV) | 417, 412 | 653, 599 | 748, 616 |
| N-wells and flying nodes under the substrate, forward (mV) | 139, -709 | 388, -1178 | 393, -1116 |
| Largest voltage between two terminals of a device (V) | 0.42, 0.41 | 0.65, 0.61 | 0.75, 0.62 |
| Highest node, VOUT2 (V) | 1.105, 1.105 | 1.771, 1.771 | 1.711, 1.711 |

- In steady state the stage sees what the first one does, one VOUT higher. The conducting output PMOS has its p+ about VIN over its well, and the input pair's n+ dips a few tens of mV under the p-well while a flying node recharges.
- At start-up the second plates swing at once, while VOUT and VOUT2 are still near VSS. A falling plate then pulls its flying node up to 0.39 V under the substrate at 0.60 V input, so the output pair's n-well and the input pair's n+ conduct from the substrate and from VOUT into that node, in the direction that charges it. These forward biases last the first few periods and are not in the kit's models beyond the MOS junction diodes.
- No two terminals of a device see more than 0.75 V, and VOUT2 peaks at 1.77 V at 0.60 V input with no load, under the 1.8 V rating. With a load VOUT2 is lower.

## Limitations and open points

- The start-up times assume a running clock. The ring's own start-up at ss_0 comes on top and must fit in the remaining 8 ms.
- At start-up the flying nodes begin below VIN, so the n+ drains of the input pair are forward biased against the p-well until the nodes charge. The vertical NPN this forms is not in the kit's models. It conducts from the deep n-well (at VIN) into the flying nodes, in the direction that helps start-up.
- The n-well to substrate junctions are plain capacitors, because the kit has no diode for them.
- The output pair's vertical PNPs are in doubler_pnp.sp only, not in the circuit, so the sign-off rows do not see them. They were run at ff_70 alone.
- Mismatch and the clock generator's real edges were not run in these block testbenches. The plates were driven by ideal PWL sources through 3 kohm. The whole-circuit benches run the extracted core with its own clock generator.
