* Badstep macro as drawn so far: the ring and the core. The second stage is not drawn yet, so the
* drawn macro's LVS compares against this netlist rather than the whole macro's.
.include ring.spice
.include core.spice

.subckt badstep VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
Xring VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 CLK badstep_ring
Xcore VIN VOUT VSS CLK PH1 PH2 badstep_core
.ends badstep
