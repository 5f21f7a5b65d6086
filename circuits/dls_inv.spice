* DLS ring stage with native zero-bias limiters and a binary footer field

.subckt dls_inv A Y VIN VSS D0 D1 D2 D3 D4

* PULL-UP
* lvt at l = 0.8 has the best on(ss_0) to off(ff_70) ratio of the 1.8 V PMOS devices.
* Its leakage at zero gate drive must stay well under the base footer at ff_70 and 0.6 V. At w = 0.84
* the slowest code stalled there, so w = 0.63 is the widest that keeps the old margin.
* The header is w = 4 because at w = 2 it set the rising edge of the fastest code at ss_0.
XPU H A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XHD H Y Y VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; header, gate on output

* PULL-DOWN
XPD Y A F VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOOTER
* A unit is a stack of two native fingers (w = 1.05, l = 25) at zero gate bias, 13 pA at ss_0
* and 0.64 nA at ff_70. Legs are built from whole fingers because the native's current per um
* rises with finger width, so narrow legs would break the binary weights.
XFA F VSS M VSS sky130_fd_pr__nfet_05v0_nvt w=8.4 l=25 nf=8 ad=1.218 as=1.522 pd=10.72 ps=13.4 ; base, 8 units
XFB M VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=8.4 l=25 nf=8 ad=1.218 as=1.522 pd=10.72 ps=13.4

* Enables are lvt at l = 0.8, where the halo implants leave a lower threshold than at l = 0.15.
* One w = 0.42 device then carries the 32-unit leg with a few mV at ss_0, and a disabled one
* leaks 5 pA at ff_70 and 0.6 V against 22 pA at l = 0.15.
XE0 F D0 G0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF0A G0 VSS M0 VSS sky130_fd_pr__nfet_05v0_nvt w=2.1 l=25 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36 ; 2 units
XF0B M0 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2.1 l=25 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36

XE1 F D1 G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1A G1 VSS M1 VSS sky130_fd_pr__nfet_05v0_nvt w=4.2 l=25 nf=4 ad=0.609 as=0.9135 pd=5.36 ps=8.04 ; 4 units
XF1B M1 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=4.2 l=25 nf=4 ad=0.609 as=0.9135 pd=5.36 ps=8.04

XE2 F D2 G2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2A G2 VSS M2 VSS sky130_fd_pr__nfet_05v0_nvt w=8.4 l=25 nf=8 ad=1.218 as=1.522 pd=10.72 ps=13.4 ; 8 units
XF2B M2 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=8.4 l=25 nf=8 ad=1.218 as=1.522 pd=10.72 ps=13.4

XE3 F D3 G3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF3A G3 VSS M3 VSS sky130_fd_pr__nfet_05v0_nvt w=16.8 l=25 nf=16 ad=2.436 as=2.74 pd=21.44 ps=24.12 ; 16 units
XF3B M3 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=16.8 l=25 nf=16 ad=2.436 as=2.74 pd=21.44 ps=24.12

XE4 F D4 G4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF4A G4 VSS M4 VSS sky130_fd_pr__nfet_05v0_nvt w=33.6 l=25 nf=32 ad=4.872 as=5.176 pd=42.88 ps=45.56 ; 32 units
XF4B M4 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=33.6 l=25 nf=32 ad=4.872 as=5.176 pd=42.88 ps=45.56

.ends dls_inv
