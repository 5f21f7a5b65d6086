* Cross-coupled voltage doubler switches

.subckt doubler VIN VOUT FLYA FLYB

* INPUT PAIR
* Isolated p-well held at VIN, so no n+ junction is forward biased in steady state
* and the vertical NPN into the deep n-well stays off. L = 0.5 um gives the most
* drive per gate area at ss_0 (reverse short-channel effect).
XMNA FLYA FLYB VIN VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tau 37 us at ss_0
XMNB FLYB FLYA VIN VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT PAIR
* Dynamic threshold: each n-well is tied to its gate. While both plates are low
* both devices conduct from VOUT back into the flying nodes, which at ff_70 costs
* the output 19 mV per microsecond of dead time at W/L = 2/1 and 15 mV at 3/2.
* Start-up at ss_0 limits how weak they can be made.
XMPA VOUT FLYB FLYA FLYB sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB VOUT FLYA FLYB FLYA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends doubler
