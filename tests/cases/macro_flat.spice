* flat macro netlist in the form of an extraction, eleven trim pins, for the bench's netlist readers
.subckt badstep VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
X0 xcore_flya xcore_ph1 sky130_fd_pr__cap_mim_m3_1 l=35 w=35
X1 CLK xring_n0 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 CLK xring_n0 VIN VIN sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.8
C0 CLK VSS 1.5f
.ends
