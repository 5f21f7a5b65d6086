* Switched MIM load of one ring node, binary, 1 to 32 units of about 32 fF

.subckt load_field N VSS T0 T1 T2 T3 T4 T5 K0 K1 K2 K3 K4 K5

* A unit's switch XS sits on the met3 bottom plate, where an lvt NMOS has full gate drive in both
* directions, and is long (l = 0.8) because at l = 0.15 it passed only 28 pA at ss_0 and let an
* enabled plate swing with its node.
* A disabled plate is pinned to its node by XP, so it never floats below VSS and the unit settles
* in the first period. XS and XP share the plate diffusion.
* The bottom plate's capacitance to the substrate comes from the extraction.
XC0 N B0 sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
XS0 B0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP0 B0 K0 N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

XC1 N B1 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=3.76
XS1 B1 T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP1 B1 K1 N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

XC2 N B2 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=7.37
XS2 B2 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP2 B2 K2 N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

XC3 N B3 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=7.37
XS3 B3 T3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP3 B3 K3 N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* the two large units get wider switches so the switch time constant stays under 2 us at ss_0
XC4 N B4 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=14.59
XS4 B4 T4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.8 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP4 B4 K4 N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

XC5 N B5 sky130_fd_pr__cap_mim_m3_1 w=29.03 l=14.59
XS5 B5 T5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.8 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XP5 B5 K5 N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

.ends load_field
