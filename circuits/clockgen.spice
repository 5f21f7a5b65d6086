* Two-phase bottom-plate clock for the flying capacitors.

.subckt clockgen VIN VSS CLK PH1 PH2

* INPUT BUFFER
* true and complement clock, also sharpens the slow ring edge
XPI clkb CLK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XNI clkb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT clkt clkb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XNT clkt clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NAND LATCH
* Each NAND reads the other side's final-stage gate (g1a, g1b), so the two
* predriver stages are the latch's delay chain. The series NMOS width sets
* the both-low dead time, which is NMOS-limited and so keeps its sign from
* ss_0 to ff_70. 8 um holds the ss_0 dead time under 1% of the period with
* the extracted wiring on qa and qb; 6 um did only on the schematic.
XPAA qa clkt VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XPAB qa g1b VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XNAA qa clkt sa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNAB sa g1b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBA qb clkb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XPBB qb g1a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XNBA qb clkb sb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNBB sb g1a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PH1 DRIVER
* three inversions from qa, so the latch's both-high gap is both-low at the plates
XPR2A g2a qa VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.6 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XNR2A g2a qa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPR1A g1a g2a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XNR1A g1a g2a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* 1 um fingers at L = 0.6 give the best ss_0 drive per tt_27 leakage
XPFA PH1 g1a VIN VIN sky130_fd_pr__pfet_01v8_lvt w=50 l=0.6 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08
XNFA PH1 g1a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=168 l=0.35 nf=24 ad=24.36 as=26.39 pd=174.96 ps=189.54

* PH2 DRIVER
XPR2B g2b qb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.6 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XNR2B g2b qb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPR1B g1b g2b VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XNR1B g1b g2b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XPFB PH2 g1b VIN VIN sky130_fd_pr__pfet_01v8_lvt w=50 l=0.6 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08
XNFB PH2 g1b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=168 l=0.35 nf=24 ad=24.36 as=26.39 pd=174.96 ps=189.54


.ends clockgen
