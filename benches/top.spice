* Badstep as the benches simulate it: the macro's two drawn blocks, each extracted on its own,
* joined by the CLK wire that the macro's extraction gives, and the second stage

.subckt badstep_bench VIN VOUT VOUT2 VSS EN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10
Xring VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 CLK badstep_ring
Xcore VIN VOUT VSS CLK PH1 PH2 badstep_core
Xstage2 VIN VOUT VOUT2 VSS PH1 PH2 EN2 badstep_stage2
* CLK between the blocks: 52.0 fF on CLK in the macro's extraction, less the ring's 28.2 fF and the
* core's 6.4 fF that their own extractions carry (make extract)
Cwire_clk CLK VSS 17.4f
.ends badstep_bench
