* Badstep macro: trimmed DLS ring and the core
.include ring.spice
.include core.spice

.subckt badstep VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
Xring VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 CLK badstep_ring
Xcore VIN VOUT VSS CLK badstep_core
.ends badstep
