* DLS ring oscillator with binary trim and static clock output

.include dls_inv.spice

.subckt badstep_ring VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 CLK

* RING
* TRIM0..TRIM3 add footer drive (faster), TRIM4..TRIM9 add load (slower)
X0 N0 N1 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 dls_inv
X1 N1 N2 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 dls_inv
X2 N2 N3 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 dls_inv
X3 N3 N4 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 dls_inv
X4 N4 N0 VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 dls_inv

* LOAD FIELD
* MIM units of 16 fF, binary. The switch sits on the bottom plate, where an lvt NMOS has full
* gate drive in both directions. A disabled plate floats and clamps a little below VSS.
* node N0
XC00 N0 B00 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
XS00 B00 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC01 N0 B01 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.7
XS01 B01 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC02 N0 B02 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
XS02 B02 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC03 N0 B03 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=5.55
XS03 B03 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC04 N0 B04 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XS04 B04 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC05 N0 B05 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=11.25
XS05 B05 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CW0 N0 VSS 1f ; wire estimate

* node N1
XC10 N1 B10 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
XS10 B10 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC11 N1 B11 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.7
XS11 B11 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC12 N1 B12 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
XS12 B12 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC13 N1 B13 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=5.55
XS13 B13 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC14 N1 B14 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XS14 B14 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC15 N1 B15 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=11.25
XS15 B15 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CW1 N1 VSS 1f ; wire estimate

* node N2
XC20 N2 B20 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
XS20 B20 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC21 N2 B21 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.7
XS21 B21 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC22 N2 B22 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
XS22 B22 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC23 N2 B23 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=5.55
XS23 B23 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC24 N2 B24 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XS24 B24 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC25 N2 B25 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=11.25
XS25 B25 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CW2 N2 VSS 1f ; wire estimate

* node N3
XC30 N3 B30 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
XS30 B30 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC31 N3 B31 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.7
XS31 B31 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC32 N3 B32 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
XS32 B32 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC33 N3 B33 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=5.55
XS33 B33 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC34 N3 B34 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XS34 B34 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC35 N3 B35 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=11.25
XS35 B35 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CW3 N3 VSS 1f ; wire estimate

* node N4
XC40 N4 B40 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
XS40 B40 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC41 N4 B41 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.7
XS41 B41 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC42 N4 B42 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
XS42 B42 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC43 N4 B43 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=5.55
XS43 B43 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC44 N4 B44 sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
XS44 B44 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC45 N4 B45 sky130_fd_pr__cap_mim_m3_1 w=22.65 l=11.25
XS45 B45 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CW4 N4 VSS 1f ; wire estimate

* OUTPUT INTERFACE
* The first inverter is kept narrow so that its crowbar current on the slow ring edge stays small.
* Both PMOS devices are at l = 0.8 because an lvt PMOS at l = 0.35 leaks enough at ff_70 to hold CLK up.
XI1P S1 N0 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N S1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P CLK S1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N CLK S1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWS S1 VSS 0.5f ; wire estimate

.ends badstep_ring
