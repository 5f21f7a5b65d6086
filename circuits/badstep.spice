* Badstep top level: trimmed DLS ring and the core. The benches include this after the two blocks.

.subckt badstep VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
Xring VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 CLK badstep_ring
Xcore VIN VOUT VSS CLK badstep_core

* ring to core, about 100 um of met1
Cwire_clk CLK VSS 10f

* DEEP N-WELL JUNCTION
* The core's deep n-well (8.4 x 14.2 um, on VIN) over the substrate. Magic extracts its
* capacitance but no diode, so its leakage is added here. The kit diode keeps its anode
* on VSS: with the anode at any other voltage ngspice resolves its series conductance
* only to microamps.
XDDN VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=118 perim=45
.ends badstep
