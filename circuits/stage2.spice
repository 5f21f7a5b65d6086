* Badstep second pump stage: plate drivers enabled by EN2, a doubler from VOUT to VOUT2, and its capacitors
.include doubler.spice
.include caparray.spice

.subckt badstep_stage2 VIN VOUT VOUT2 VSS PH1 PH2 EN2

* ENABLE
* EN2 is static, so the inverter is small; the header cuts the final PMOS supply while
* EN2 is low, where both final PMOS are off together and would leak from VIN.
XPE enb EN2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE enb EN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Narrow, so that with EN2 low the rail sinks until the final PMOS pair is reverse biased:
* at w = 100 the idle stage leaked 210 nA at ff_70 and 1.9 nA at tt_27, at w = 20 66 and
* 0.6 nA. Enabled, it slows a plate's rise, which costs VOUT2 about 1 mV.
XPH vdr enb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=0.6 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

* P2A DRIVER
* NAND on VIN, so a low EN2 holds na high and the final NMOS holds the plate low.
* Its PMOS pulls na up promptly when PH1 falls, and its series NMOS pull na down
* more slowly when PH1 rises: the plate falls at once and rises late, so the second
* plates keep at least the first plates' dead time.
XPNA1 na PH1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XPNA2 na EN2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XNNA1 na PH1 sa VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XNNA2 sa EN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* final stage as the first stage's, since the array is the same
XPFA P2A na vdr VIN sky130_fd_pr__pfet_01v8_lvt w=50 l=0.6 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08
XNFA P2A na VSS VSS sky130_fd_pr__nfet_01v8_lvt w=168 l=0.35 nf=24 ad=24.36 as=26.39 pd=174.96 ps=189.54

* P2B DRIVER
XPNB1 nb PH2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XPNB2 nb EN2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
XNNB1 nb PH2 sb VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XNNB2 sb EN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XPFB P2B nb vdr VIN sky130_fd_pr__pfet_01v8_lvt w=50 l=0.6 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08
XNFB P2B nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=168 l=0.35 nf=24 ad=24.36 as=26.39 pd=174.96 ps=189.54

* DOUBLER AND ARRAYS
* the first stage's doubler with VOUT as its input, so its p-well sits at VOUT
Xcaparray FLY2A FLY2B P2A P2B caparray
Xdoubler VOUT VOUT2 FLY2A FLY2B doubler

* RESERVOIR
* VOUT only passes charge from one stage to the next within a phase, so it needs no more than
* what absorbs the skew of their edges: 8 units (19.6 pF) hold VOUT's dips at a plate edge near
* 10 mV at tt_27, where with none they reached 70 mV.
XCR0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCR7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* WIRE ESTIMATES
* Until this block is drawn, the first array's extraction stands in for the second
* (same units, same pattern): bottom plates, top plates and the fringe beside the MIM.
CP2A P2A VSS 0.87p
CP2B P2B VSS 0.88p
CPP P2A P2B 0.33p
CF2A FLY2A VSS 0.21p
CF2B FLY2B VSS 0.21p
CFF FLY2A FLY2B 0.42p
CFPA FLY2A P2A 3.44p
CFPB FLY2B P2B 3.44p
CFXA FLY2A P2B 45f
CFXB FLY2B P2A 45f
CNA na VSS 15f
CNB nb VSS 15f
CVDR vdr VSS 20f
* deep n-well of the input pair on VOUT, as drawn for the first doubler
XDDN2 VSS VOUT sky130_fd_pr__model__parasitic__diode_ps2dn area=118 perim=45

.ends badstep_stage2
