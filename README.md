# Badstep

Badstep is the cold-start charge pump of a battery-free radio tag, on SKY130. From a 0.40 V thermoelectric input it holds at least 0.66 V at 10 nA, enough to wake the tag's main boost converter. It needs no bias current, reference or reset, and runs from its input alone.

A ring of dynamic leakage-suppression (DLS) inverters makes a clock near 5 kHz, set by a 10-bit static trim word. A clock generator of static gates turns it into two complementary phases with a both-low dead time and drives the bottom plates of two 40 pF MIM flying capacitors. A cross-coupled doubler moves their charge to the output. The doubler's switches run on about 0.4 V of gate drive, so their wells are biased: the PMOS pair is dynamic-threshold, and the NMOS pair sits in an isolated p-well at VIN.

The core (clock generator, doubler and capacitor array) is drawn by a short gdstk script and signed off extracted, with zero DRC errors and an LVS match. The ring stays a schematic with estimated wire loads.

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

Every figure below was printed in the CI run of 2026-12-24 on a clean clone of commit 35e9414 (`.ci/run`, which calls `make test`), which ended in SIGNOFF PASS for both configurations. The whole-circuit rows come from `signoff run signoff/badstep.toml`, which simulates the extracted core with its fingers merged (see the layout note) and the ring as a schematic. The core-alone row comes from `signoff run signoff/badstep_core.toml` on Magic's extracted netlist. All rows are at 0.40 V input after trim unless noted.

| Figure | Limit | ss_0 | tt_27 | ff_70 | Netlist | Bench |
|---|---|---|---|---|---|---|
| Loaded output, 470 pF and 10 nA (V) | at least 0.66 | 0.760 | 0.767 | 0.761 | extracted core | loaded |
| Unloaded output over VIN | at least 1.75 | 1.975 | 1.978 | 1.962 | extracted core | unloaded |
| Unloaded output over VIN, core alone with a 5 kHz clock | at least 1.75 | 1.975 | 1.972 | 1.958 | extracted core | core |
| Start-up to 0.60 V (ms) | at most 20 | 11.20 | 4.49 | 2.78 | extracted core | startup |
| Trimmed clock (kHz) | 3.75 to 6.25 | 5.02 | 5.01 | 5.24 | extracted core | clock |
| Trimmed clock, 10 mismatch samples a corner (kHz) | 3.75 to 6.25 | 4.75 to 5.38 | 4.92 to 5.09 | 4.77 to 5.24 | extracted core | clock |
| Trimmed clock at 0.60 V input (kHz) | 3.75 to 6.25 | 5.08 | | 4.85 | extracted core | clock |
| No-load input current (nA) | at most 40 | | 20.3 | | extracted core | noload |
| Plate overlap above mid-swing, every sample and at 0.60 V (us) | none (0) | 0 | 0 | 0 | extracted core | clock |
| Both-low dead time, worst of nominal and samples (% of period) | at most 1 (plan) | 0.97 | 0.16 | 0.04 | extracted core | clock |
| PH1 and PH2 high time, nominal (% of period) | printed | 54.8, 43.5 | 49.2, 50.6 | 51.7, 48.7 | extracted core | clock |
| Start-up from 0.30 V to 0.45 V (ms, stretch) | at most 20 | | 13.5 | | extracted core | startup |
| Loaded output from the model (V) | printed | 0.7606 | 0.7663 | 0.7585 | model, extracted core | model |
| Model against transistors (mV) | within 15 | 0.19 | 0.90 | 2.81 | model, extracted core | model |
| Input current at 10 nA out (nA) | printed | 30.4 | 39.6 | 588 | extracted core | loaded |
| Conversion efficiency at 10 nA (%) | printed | 62.6 | 48.6 | 3.2 | extracted core | loaded |
| Core area (um2) | reported | 94861 | | | layout | drc |
| Core wiring capacitance (fF) | reported | 6016 | | | extracted core | pex |

The datasheet (doc/datasheet.md) holds the pins, the trim word, the operating conditions, the curves and the limitations. At ff_70 the doubler's 10 nA load accounts for about 20 nA of the 588 nA input current, and the rest is leakage at 70 C, which the run does not split between the blocks. The specification bounds the input current at tt_27 only. At 0.60 V and ff_70 the plate high times are 67.2% and 32.8%, following a CLK duty of 0.67. The core's DRC (KLayout and Magic) and LVS are clean, and its planted layout fault is caught by LVS. The block notes in doc/ hold the block testbenches, the device tables, the ring's range over corners, supply and the crossings of the ranges, and the layout. `python3 benches/bench.py BENCH --corner CORNER --core NETLIST` prints the figures of one bench at one corner.

## Set-up

Two commands set up a fresh machine and run the project:

```
make sim     # the whole circuit at tt_27 on the extracted core: trim search, clock, then the loaded output
make test    # pytest, the layout and its extraction, then signoff run on every configuration in signoff/
```

`make sim CORNER=ss_0` runs another corner. `make layout` writes build/gds/badstep_core.gds, `make extract` extracts it and merges its fingers, and `make layout-png` draws doc/layout.png. `make tables` writes the device tables (doc/tables.md), and `make spread` the ring's range over corners and supply (doc/ring.md). Each target first builds a virtual environment in build/venv from requirements.txt. CI runs `.ci/run`, which calls `make test` with an empty HOME.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with its shared library (libngspice) | every simulation; the benches drive it through ctypes |
| SKY130 under PDK_ROOT (sky130A) | device models, read from libs.tech/combined |
| signoff | the project's sign-off; it runs every bench at every corner and sample and judges each row |
| Python 3.11 with numpy and pytest | benches, measurements, tables and tests |
| gdstk, matplotlib and pillow (PyPI) | the core's layout, its picture and the datasheet curves |
| Magic, netgen and KLayout | DRC, LVS and extraction, run by signoff |
| GNU make | the targets above |

Only a sign-off run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints after every run.

## Verification

- Badstep has no logic block: the trim word is a set of static pins, so there is no RTL, no OpenROAD flow and no logic fault.
- The model (model/badstep.py) and its bench (benches/model_bench.py) are described in the datasheet. `make model-records` writes the model's records against load, input, clock and flying capacitance into build/records.
- `make records` runs the datasheet's transistor records (clock against trim code, start-up cases, temperature) and `make curves` draws doc/trim.png, doc/startup.png, doc/temperature.png and doc/output.png from whatever records exist.
- Three faults are planted by signoff in a copy of the project. tests/faults/footer_leg_bypass.patch wires the 8-unit footer leg of every DLS stage past its enable, and tests/faults/pulldown_width.patch writes the DLS pull-down at 20 um instead of 2 um. Both move the trimmed clock, which is a parameter of the model, and clock_trimmed must fail (at ff_70 and ss_0). tests/faults/array_parity.patch breaks the capacitor array's checkerboard, and LVS must refuse the core.

## Pending

signoff/pending is empty: every row of the specification, the model, the planted faults and the datasheet are built.

The whole CI run of commit 35e9414 (`.ci/run` on a clean clone beside the shared files, 2026-12-24) took 1877 s on this machine's 8 cores, 77 s over the 30-minute aim. The whole-circuit rows took 1224 s, its two planted faults 554 s (the footer fault reruns the clock bench at every corner, 552 s), and the core's own configuration about 70 s. The longest single ngspice run took 151 CPU seconds, in the tt_27 clock bench, while eight benches shared the cores.
