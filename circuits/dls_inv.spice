* DLS ring stage with native zero-bias limiters and a binary footer field

.subckt dls_inv A Y VIN VSS D0 D1 D2 D3

* PULL-UP
* lvt at l = 0.8 has the best on(ss_0) to off(ff_70) ratio of the 1.8 V PMOS devices.
* Its leakage at zero gate drive (1.2 nA at ff_70) sets the weakest footer code.
XPU H A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHD H Y Y VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; header, gate on output

* PULL-DOWN
XPD Y A F VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOOTER
* A unit is a stack of two native fingers (w = 1.05, l = 25) at zero gate bias, 13 pA at ss_0
* and 0.64 nA at ff_70. Legs are built from whole fingers because the native's current per um
* rises with finger width, so narrow legs would break the binary weights.
XFA F VSS M VSS sky130_fd_pr__nfet_05v0_nvt w=5.25 l=25 nf=5 ad=0.9135 as=0.9135 pd=8.04 ps=8.04 ; base, 5 units
XFB M VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=5.25 l=25 nf=5 ad=0.9135 as=0.9135 pd=8.04 ps=8.04

XE0 F D0 G0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF0A G0 VSS M0 VSS sky130_fd_pr__nfet_05v0_nvt w=1.05 l=25 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 ; 1 unit
XF0B M0 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1.05 l=25 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

XE1 F D1 G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1A G1 VSS M1 VSS sky130_fd_pr__nfet_05v0_nvt w=2.1 l=25 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36 ; 2 units
XF1B M1 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2.1 l=25 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36

XE2 F D2 G2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2A G2 VSS M2 VSS sky130_fd_pr__nfet_05v0_nvt w=4.2 l=25 nf=4 ad=0.609 as=0.9135 pd=5.36 ps=8.04 ; 4 units
XF2B M2 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=4.2 l=25 nf=4 ad=0.609 as=0.9135 pd=5.36 ps=8.04

XE3 F D3 G3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XF3A G3 VSS M3 VSS sky130_fd_pr__nfet_05v0_nvt w=8.4 l=25 nf=8 ad=1.218 as=1.522 pd=10.72 ps=13.4 ; 8 units
XF3B M3 VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=8.4 l=25 nf=8 ad=1.218 as=1.522 pd=10.72 ps=13.4

.ends dls_inv
