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

All figures are from the schematic with estimated wire loads, at 0.40 V input after trim, from the command benches named in the last column. No layout exists yet, so no figure is extracted.

| Figure | Limit | ss_0 | tt_27 | ff_70 | Run |
|---|---|---|---|---|---|
| Loaded output, 470 pF and 10 nA (V) | at least 0.66 | RESULT | 0.773 | 0.767 | loaded bench |
| Unloaded output over VIN | at least 1.75 | RESULT | RESULT | RESULT | unloaded bench |
| Start-up to 0.60 V (ms) | at most 20 | RESULT | RESULT | RESULT | startup bench |
| Trimmed clock (kHz) | 3.75 to 6.25 | 5.02 | 5.01 | 5.24 | clock bench |
| Trimmed clock at 0.60 V input (kHz) | 3.75 to 6.25 | RESULT | | RESULT | clock bench, project row |
| No-load input current (nA) | at most 40 | | 14.7 | | noload bench |
| Plate overlap above mid-swing (us) | none | 0 | 0 | 0 | clock bench |
| Both-low dead time (% of period) | at most 1 | 0.78 | RESULT | 0.04 | clock bench |
| Model against transistors (mV) | within 15 | | | | not built |

The trimmed clock under mismatch (10 samples a corner) and the start-up from 0.30 V are run by `make test` and printed in its sign-off table. Each figure above was printed by `python3 benches/bench.py BENCH --corner CORNER` on this schematic. The per-block notes in doc/ give the block testbenches and the ring's spread over corners and supply.

## Set-up

Two commands set up a fresh machine and run the project:

```
make sim     # the whole circuit at tt_27: trim search, clock, then the loaded output
make test    # pytest, then signoff run on every configuration in signoff/
```

`make sim CORNER=ss_0` runs another corner. `make tables` writes the device tables (doc/tables.md), and `make spread` the ring's range over corners and supply (doc/ring.md). CI runs `.ci/run`, which builds a virtual environment from requirements.txt with an empty HOME and then calls `make test`.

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

signoff/pending lists each row not yet met and each part not yet built: the model and its agreement row, the core's layout (so every row is still held to the schematic), the planted faults, the crossings of the input ranges, and the datasheet.

A whole CI run took CITIME on this machine's 8 cores.
