* DLS ring oscillator with binary trim and static clock output

.include dls_inv.spice
.include load_field.spice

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

* LOAD FIELDS
* one binary field of switched MIM units on every node; the plates' and wires' capacitances come
* from the extraction of the drawn ring
XL0 N0 VSS TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 K0 K1 K2 K3 K4 K5 load_field
XL1 N1 VSS TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 K0 K1 K2 K3 K4 K5 load_field
XL2 N2 VSS TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 K0 K1 K2 K3 K4 K5 load_field
XL3 N3 VSS TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 K0 K1 K2 K3 K4 K5 load_field
XL4 N4 VSS TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 K0 K1 K2 K3 K4 K5 load_field

* OUTPUT INTERFACE
* The first inverter is kept narrow so that its crowbar current on the slow ring edge stays small.
* Both PMOS devices are at l = 0.8 because an lvt PMOS at l = 0.35 leaks enough at ff_70 to hold CLK up.
* The second stays at this width although the drawn CLK route carries 52 fF: at twice the width its
* input load kept the narrow first inverter from pulling S1 low in a mismatch sample at ss_0.
XI1P S1 N0 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N S1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P CLK S1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N CLK S1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends badstep_ring
