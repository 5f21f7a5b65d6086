* Badstep top level: trimmed DLS ring and the core. The benches include this after the two blocks.

.subckt badstep VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9
Xring VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 CLK badstep_ring
Xcore VIN VOUT VSS CLK badstep_core
* ring to core, about 100 um of met1
Cwire_clk CLK VSS 10f
.ends badstep
