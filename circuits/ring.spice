* DLS ring oscillator with binary trim and static clock output

.include dls_inv.spice

.subckt badstep_ring VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 CLK

* RING
* TRIM0..TRIM4 add footer drive (faster), TRIM5..TRIM10 add load (slower)
X0 N0 N1 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dls_inv
X1 N1 N2 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dls_inv
X2 N2 N3 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dls_inv
X3 N3 N4 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dls_inv
X4 N4 N0 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dls_inv

* LOAD BIT INVERTERS
* K0..K5 are high while their load bit is off and gate the plate pins. The PMOS is long so that
* a set bit leaks about 0.1 nA at ff_70, while it still passes 170 pA into K at ss_0.
XKP0 K0 TRIM5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN0 K0 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP1 K1 TRIM6 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN1 K1 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 K2 TRIM7 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 K2 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP3 K3 TRIM8 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN3 K3 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP4 K4 TRIM9 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN4 K4 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP5 K5 TRIM10 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN5 K5 TRIM10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOAD FIELD
* MIM units of about 32 fF, binary. The switch XS sits on the met3 bottom plate, where an lvt NMOS
* has full gate drive in both directions, and is long (l = 0.8) because at l = 0.15 it passed only
* 28 pA at ss_0 and let an enabled plate swing with its node.
* A disabled plate is pinned to its node by XP, so it never floats below VSS and the unit settles
* in the first period. XS and XP share the plate diffusion, and pairs of pins share a node diffusion.
* CP is the bottom plate to substrate, which the MIM model leaves out: met3 of capm + 0.14 a side
* at 12.37 aF/um2 and 40.99 aF/um (nominal metal3 figures of the kit's Magic technology file).
* CW is the node wire of the floorplan in doc/ring.md, with 1 fF more on N0 for the output tap.
* node N0
XC00 N0 B00 sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
XS00 B00 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP00 B00 K0 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP00 B00 VSS 0.864f ; met3 4.04 x 4.04
XC01 N0 B01 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=3.76
XS01 B01 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP01 B01 K1 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP01 B01 VSS 1.341f ; met3 7.65 x 4.04
XC02 N0 B02 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=7.37
XS02 B02 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP02 B02 K2 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP02 B02 VSS 1.978f ; met3 7.65 x 7.65
XC03 N0 B03 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=7.37
XS03 B03 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP03 B03 K3 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP03 B03 VSS 3.253f ; met3 14.87 x 7.65
XC04 N0 B04 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=14.59
XS04 B04 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.8 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP04 B04 K4 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP04 B04 VSS 5.173f ; met3 14.87 x 14.87
XC05 N0 B05 sky130_fd_pr__cap_mim_m3_1 w=29.03 l=14.59
XS05 B05 TRIM10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.8 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XP05 B05 K5 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP05 B05 VSS 9.013f ; met3 29.31 x 14.87
CW0 N0 VSS 5f ; wire, 46 um and output tap

* node N1
XC10 N1 B10 sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
XS10 B10 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP10 B10 K0 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP10 B10 VSS 0.864f ; met3 4.04 x 4.04
XC11 N1 B11 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=3.76
XS11 B11 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP11 B11 K1 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP11 B11 VSS 1.341f ; met3 7.65 x 4.04
XC12 N1 B12 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=7.37
XS12 B12 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP12 B12 K2 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP12 B12 VSS 1.978f ; met3 7.65 x 7.65
XC13 N1 B13 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=7.37
XS13 B13 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP13 B13 K3 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP13 B13 VSS 3.253f ; met3 14.87 x 7.65
XC14 N1 B14 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=14.59
XS14 B14 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.8 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP14 B14 K4 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP14 B14 VSS 5.173f ; met3 14.87 x 14.87
XC15 N1 B15 sky130_fd_pr__cap_mim_m3_1 w=29.03 l=14.59
XS15 B15 TRIM10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.8 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XP15 B15 K5 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP15 B15 VSS 9.013f ; met3 29.31 x 14.87
CW1 N1 VSS 4f ; wire, 46 um

* node N2
XC20 N2 B20 sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
XS20 B20 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP20 B20 K0 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP20 B20 VSS 0.864f ; met3 4.04 x 4.04
XC21 N2 B21 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=3.76
XS21 B21 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP21 B21 K1 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP21 B21 VSS 1.341f ; met3 7.65 x 4.04
XC22 N2 B22 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=7.37
XS22 B22 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP22 B22 K2 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP22 B22 VSS 1.978f ; met3 7.65 x 7.65
XC23 N2 B23 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=7.37
XS23 B23 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP23 B23 K3 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP23 B23 VSS 3.253f ; met3 14.87 x 7.65
XC24 N2 B24 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=14.59
XS24 B24 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.8 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP24 B24 K4 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP24 B24 VSS 5.173f ; met3 14.87 x 14.87
XC25 N2 B25 sky130_fd_pr__cap_mim_m3_1 w=29.03 l=14.59
XS25 B25 TRIM10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.8 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XP25 B25 K5 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP25 B25 VSS 9.013f ; met3 29.31 x 14.87
CW2 N2 VSS 4f ; wire, 46 um

* node N3
XC30 N3 B30 sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
XS30 B30 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP30 B30 K0 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP30 B30 VSS 0.864f ; met3 4.04 x 4.04
XC31 N3 B31 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=3.76
XS31 B31 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP31 B31 K1 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP31 B31 VSS 1.341f ; met3 7.65 x 4.04
XC32 N3 B32 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=7.37
XS32 B32 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP32 B32 K2 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP32 B32 VSS 1.978f ; met3 7.65 x 7.65
XC33 N3 B33 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=7.37
XS33 B33 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP33 B33 K3 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP33 B33 VSS 3.253f ; met3 14.87 x 7.65
XC34 N3 B34 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=14.59
XS34 B34 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.8 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP34 B34 K4 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP34 B34 VSS 5.173f ; met3 14.87 x 14.87
XC35 N3 B35 sky130_fd_pr__cap_mim_m3_1 w=29.03 l=14.59
XS35 B35 TRIM10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.8 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XP35 B35 K5 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP35 B35 VSS 9.013f ; met3 29.31 x 14.87
CW3 N3 VSS 4f ; wire, 46 um

* node N4
XC40 N4 B40 sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
XS40 B40 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP40 B40 K0 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP40 B40 VSS 0.864f ; met3 4.04 x 4.04
XC41 N4 B41 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=3.76
XS41 B41 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP41 B41 K1 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP41 B41 VSS 1.341f ; met3 7.65 x 4.04
XC42 N4 B42 sky130_fd_pr__cap_mim_m3_1 w=7.37 l=7.37
XS42 B42 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP42 B42 K2 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP42 B42 VSS 1.978f ; met3 7.65 x 7.65
XC43 N4 B43 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=7.37
XS43 B43 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP43 B43 K3 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP43 B43 VSS 3.253f ; met3 14.87 x 7.65
XC44 N4 B44 sky130_fd_pr__cap_mim_m3_1 w=14.59 l=14.59
XS44 B44 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.8 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP44 B44 K4 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP44 B44 VSS 5.173f ; met3 14.87 x 14.87
XC45 N4 B45 sky130_fd_pr__cap_mim_m3_1 w=29.03 l=14.59
XS45 B45 TRIM10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.8 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XP45 B45 K5 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
CP45 B45 VSS 9.013f ; met3 29.31 x 14.87
CW4 N4 VSS 4f ; wire, 46 um

* OUTPUT INTERFACE
* The first inverter is kept narrow so that its crowbar current on the slow ring edge stays small.
* Both PMOS devices are at l = 0.8 because an lvt PMOS at l = 0.35 leaks enough at ff_70 to hold CLK up.
XI1P S1 N0 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N S1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P CLK S1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N CLK S1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWS S1 VSS 0.5f ; wire estimate

.ends badstep_ring
