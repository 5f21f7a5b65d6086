# Badstep

Badstep is the cold-start charge pump of a battery-free radio tag, on SKY130. From a 0.40 V thermoelectric input it holds at least 0.66 V at 10 nA, enough to wake the tag's main boost converter. It needs no bias current, reference or reset, and runs from its input alone.

A ring of dynamic leakage-suppression (DLS) inverters makes a clock near 5 kHz, set by a 10-bit static trim word. A clock generator of static gates turns it into two complementary phases with a both-low dead time and drives the bottom plates of two 40 pF MIM flying capacitors. A cross-coupled doubler moves their charge to the output. The doubler's switches run on about 0.4 V of gate drive, so their wells are biased: the PMOS pair is dynamic-threshold, and the NMOS pair sits in an isolated p-well at VIN.

```
 TEG 0.40 V --10 ohm--+-- VIN ---------------------------------------------+
                      |                                                    |
                 +----v------+  CLK   +------------+ PH1,PH2 +-------------v--+  VOUT
 TRIM0..TRIM9 -->| ring      |------->| clockgen   |-------->| caparray       |----+---- 470 pF || 10 nA
                 | 5 DLS     |        | NAND latch |         | 2 x 40 pF MIM  |
                 | stages    |        | + drivers  |         | doubler        |
                 +-----------+        +------------+         +----------------+
                 badstep_ring         \__________ badstep_core ____________/
```

## Results

Every figure below was printed by `signoff run signoff/badstep.toml` in a CI run of 2026-12-24, on the schematic with estimated wire loads, at 0.40 V input after trim unless noted. No layout exists yet, so no figure is extracted.

| Figure | Limit | ss_0 | tt_27 | ff_70 | Bench |
|---|---|---|---|---|---|
| Loaded output, 470 pF and 10 nA (V) | at least 0.66 | 0.768 | 0.773 | 0.767 | loaded |
| Unloaded output over VIN | at least 1.75 | 1.991 | 1.995 | 1.979 | unloaded |
| Start-up to 0.60 V (ms) | at most 20 | 10.54 | 4.52 | 2.87 | startup |
| Trimmed clock (kHz) | 3.75 to 6.25 | 5.02 | 5.01 | 5.24 | clock |
| Trimmed clock, 10 mismatch samples a corner (kHz) | 3.75 to 6.25 | 4.75 to 5.38 | 4.92 to 5.09 | 4.77 to 5.24 | clock |
| Trimmed clock at 0.60 V input (kHz) | 3.75 to 6.25 | 5.08 | | 4.85 | clock |
| No-load input current (nA) | at most 40 | | 14.7 | | noload |
| Plate overlap above mid-swing | none | none | none | none | clock |
| Both-low dead time (% of period) | at most 1 | 0.78 | 0.14 | 0.04 | clock |
| Start-up from 0.30 V to 0.45 V (ms, stretch) | at most 20 | | 13.2 | | startup |
| Model against transistors (mV) | within 15 | | | | not built |

The block notes in doc/ hold the block testbenches, the device tables and the ring's range over corners and supply. `python3 benches/bench.py BENCH --corner CORNER` prints the same figures for one bench at one corner.

## Set-up

Two commands set up a fresh machine and run the project:

```
make sim     # the whole circuit at tt_27: trim search, clock, then the loaded output
make test    # pytest, then signoff run on every configuration in signoff/
```

`make sim CORNER=ss_0` runs another corner. `make tables` writes the device tables (doc/tables.md), and `make spread` the ring's range over corners and supply (doc/ring.md). Each target first builds a virtual environment in build/venv from requirements.txt. CI runs `.ci/run`, which calls `make test` with an empty HOME.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with its shared library (libngspice) | every simulation; the benches drive it through ctypes |
| SKY130 under PDK_ROOT (sky130A) | device models, read from libs.tech/combined |
| signoff | the project's sign-off; it runs every bench at every corner and sample and judges each row |
| Python 3.11 with numpy and pytest | benches, measurements, tables and tests |
| GNU make | the targets above |

Only a sign-off run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints after every run.

## Pending

signoff/pending lists what is not met or not built yet, and CI prints it after every run:

- the model and its agreement row, and the datasheet,
- the core's layout, so every row is still held to the schematic,
- the planted faults, two in the circuits and one in the layout,
- the crossings of the input and temperature ranges on the ring and the clock generator,
- disabled drive legs of the ring, which sit at zero gate drive rather than in super cut-off,
- the clock generator's delay in one ss_0 mismatch sample, and the dead time against phase skew.

A whole CI run (`.ci/run` on a clean clone of the commit that added the virtual environment to the Makefile, 2026-12-24) took 1062 s on this machine's 8 cores, of which the sign-off run took 1049 s. An earlier run of the same circuits and benches took 876 s. The longest single ngspice run in the later one took 137 CPU seconds, in a tt_27 mismatch sample of the clock bench, while eight benches shared the cores.
