* Badstep macro: trimmed DLS ring, the core, and the second stage enabled by EN2
.include ring.spice
.include core.spice
.include stage2.spice

.subckt badstep VIN VOUT VOUT2 VSS EN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
Xring VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 CLK badstep_ring
Xcore VIN VOUT VSS CLK PH1 PH2 badstep_core
Xstage2 VIN VOUT VOUT2 VSS PH1 PH2 EN2 badstep_stage2
.ends badstep
