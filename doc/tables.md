# Device tables

These tables are written by `make tables` (tables/devices.py) from operating points at each corner,
with the project's simulator floors (gmin=1e-15, abstol=1e-15, chgtol=1e-17).
Every device is 1 um wide with drawn junctions (ad = as = 0.29 um2, pd = ps = 2.58 um), so each
current is per um of width.

## Switches at 0.40 V drive

Each switch is biased as in the doubler. The NMOS runs from VIN (0.40 V) to a flying node with its gate
at 0.80 V when on. The PMOS runs from a flying node at 0.80 V to VOUT with its gate at 0.40 V when on.
R_on is taken with 50 mV across the switch and gm/ID in saturation at the same drive. The leakage is
the drain current with 0.40 V across and zero drive. Where the well is tied to the gate, the gate
current when on is the forward current of the source and drain junctions into the well.

### ss_0

| Device | R_on (per um) | I_on at 50 mV | gm/ID (1/V) | I_off drain | I_off source | gate and well current on |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt L=0.35, well at source | 1.19 Mohm | 42 nA | 17.9 | 4.42 pA | 4.42 pA | 0 fA |
| pfet_01v8_lvt L=1, well at gate (DT) | 1.34 Mohm | 37.3 nA | 23.5 | 82.2 fA | 81.8 fA | 1.25 pA |
| pfet_01v8 L=1, well at gate (DT) | 57.6 Gohm | 869 fA | 46.6 | 0.422 fA | 0.000867 fA | 6.8 pA |
| nfet_01v8_lvt L=0.5, body grounded | 93.7 Mohm | 533 pA | 34.4 | 2.36 fA | 1.11 fA | 0 fA |
| nfet_01v8_lvt L=0.5, isolated well at source | 10.9 Mohm | 4.6 nA | 31.1 | 27.3 fA | 27.2 fA | 0 fA |
| nfet_01v8_lvt L=0.5, isolated well at gate | 922 kohm | 54.2 nA | 33.2 | 27.3 fA | 26.8 fA | 19.1 pA |

### tt_27

| Device | R_on (per um) | I_on at 50 mV | gm/ID (1/V) | I_off drain | I_off source | gate and well current on |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt L=0.35, well at source | 121 kohm | 415 nA | 10.6 | 1.05 nA | 1.05 nA | 0 fA |
| pfet_01v8_lvt L=1, well at gate (DT) | 285 kohm | 176 nA | 13.4 | 14.3 pA | 14.3 pA | 17 pA |
| pfet_01v8 L=1, well at gate (DT) | 11.2 Gohm | 4.46 pA | 40.5 | 1.28 fA | 0.00304 fA | 92.3 pA |
| nfet_01v8_lvt L=0.5, body grounded | 13.7 Mohm | 3.65 nA | 29.9 | 40.1 fA | 36.4 fA | 0 fA |
| nfet_01v8_lvt L=0.5, isolated well at source | 2.18 Mohm | 22.9 nA | 26.6 | 490 fA | 490 fA | 0 fA |
| nfet_01v8_lvt L=0.5, isolated well at gate | 283 kohm | 176 nA | 28.6 | 490 fA | 488 fA | 236 pA |

### ff_70

| Device | R_on (per um) | I_on at 50 mV | gm/ID (1/V) | I_off drain | I_off source | gate and well current on |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt L=0.35, well at source | 42.1 kohm | 1.19 uA | 5.5 | 87.5 nA | 87.5 nA | 0 fA |
| pfet_01v8_lvt L=1, well at gate (DT) | 126 kohm | 398 nA | 7.4 | 1.76 nA | 1.76 nA | 502 pA |
| pfet_01v8 L=1, well at gate (DT) | 202 Mohm | 248 pA | 32.3 | 105 fA | 0.543 fA | 2.73 nA |
| nfet_01v8_lvt L=0.5, body grounded | 2.04 Mohm | 24.5 nA | 24.5 | 1.5 pA | 1.22 pA | 0 fA |
| nfet_01v8_lvt L=0.5, isolated well at source | 464 kohm | 108 nA | 22.0 | 12.2 pA | 12.2 pA | 0 fA |
| nfet_01v8_lvt L=0.5, isolated well at gate | 99.1 kohm | 504 nA | 22.9 | 12.2 pA | 12.1 pA | 6.01 nA |

## DLS leakage devices at zero gate bias

I0 is the drain current at zero gate-source bias with 0.40 V across, and Cgg the gate capacitance at
that bias, so I0/Cgg is the slew a device can give its own gate load. I(-0.4 V) is the current with
the gate driven 0.40 V past off, the state of an idle DLS network. The junction columns are the body
current of the drawn source and drain at 0.40 V reverse and forward.

### ss_0

| Device | I0 | Cgg | I0/Cgg (V/s) | I(-0.4 V) | junction reverse | junction forward |
|---|---|---|---|---|---|---|
| nfet_05v0_nvt L=0.9 | 1.85 nA | 0.466 fF | 3.96e+06 | 4.26 fA | 0.921 fA | 5.57 pA |
| nfet_03v3_nvt L=0.5 | 4.54 uA | 0.696 fF | 6.53e+09 | 238 pA | 0.921 fA | 5.57 pA |
| nfet_01v8_lvt L=0.15 | 12.6 fA | 0.31 fF | 40.8 | 0.431 fA | 0.867 fA | 32 pA |
| pfet_01v8 L=0.15 | 61.7 fA | 0.538 fF | 115 | 0.422 fA | 0.85 fA | 11.2 pA |
| pfet_01v8_lvt L=0.35 | 4.42 pA | 0.791 fF | 5.59e+03 | 0.426 fA | 0.81 fA | 2.07 pA |
| pfet_01v8_hvt L=0.15 | 0.423 fA | 0.495 fF | 0.855 | 0.42 fA | 0.85 fA | 30.7 pA |

### tt_27

| Device | I0 | Cgg | I0/Cgg (V/s) | I(-0.4 V) | junction reverse | junction forward |
|---|---|---|---|---|---|---|
| nfet_05v0_nvt L=0.9 | 14.6 nA | 0.525 fF | 2.78e+07 | 122 fA | 2.89 fA | 38 pA |
| nfet_03v3_nvt L=0.5 | 10.7 uA | 0.734 fF | 1.46e+10 | 4.98 nA | 2.89 fA | 38 pA |
| nfet_01v8_lvt L=0.15 | 521 fA | 0.303 fF | 1.72e+03 | 1.65 fA | 3.26 fA | 385 pA |
| pfet_01v8 L=0.15 | 7.31 pA | 0.547 fF | 1.34e+04 | 1.47 fA | 2.56 fA | 149 pA |
| pfet_01v8_lvt L=0.35 | 1.05 nA | 0.747 fF | 1.41e+06 | 21.7 fA | 1.13 fA | 27.3 pA |
| pfet_01v8_hvt L=0.15 | 2.54 fA | 0.458 fF | 5.54 | 1.29 fA | 2.59 fA | 398 pA |

### ff_70

| Device | I0 | Cgg | I0/Cgg (V/s) | I(-0.4 V) | junction reverse | junction forward |
|---|---|---|---|---|---|---|
| nfet_05v0_nvt L=0.9 | 119 nA | 0.647 fF | 1.84e+08 | 6.11 pA | 84 fA | 444 pA |
| nfet_03v3_nvt L=0.5 | 21.3 uA | 0.764 fF | 2.79e+10 | 108 nA | 84 fA | 444 pA |
| nfet_01v8_lvt L=0.15 | 31.3 pA | 0.31 fF | 1.01e+05 | 141 fA | 271 fA | 9.47 nA |
| pfet_01v8 L=0.15 | 906 pA | 0.578 fF | 1.57e+06 | 326 fA | 209 fA | 4.24 nA |
| pfet_01v8_lvt L=0.35 | 87.5 nA | 0.844 fF | 1.04e+08 | 18.9 pA | 39 fA | 780 pA |
| pfet_01v8_hvt L=0.15 | 1.45 pA | 0.425 fF | 3.41e+03 | 113 fA | 226 fA | 10.8 nA |

## Zero-bias spread, ss_0 to ff_70

| Device | I0 ff_70 / I0 ss_0 |
|---|---|
| nfet_05v0_nvt L=0.9 | 64.4x |
| nfet_03v3_nvt L=0.5 | 4.68x |
| nfet_01v8_lvt L=0.15 | 2.48e+03x |
| pfet_01v8 L=0.15 | 1.47e+04x |
| pfet_01v8_lvt L=0.35 | 1.98e+04x |
| pfet_01v8_hvt L=0.15 | 3.42e+03x |
