* Cross-coupled voltage doubler switches

.subckt doubler VIN VOUT FLYA FLYB

* INPUT PAIR
* Isolated p-well held at VIN, so no n+ junction is forward biased in steady state
* and the vertical NPN into the deep n-well stays off. L = 0.5 um gives the most
* drive per gate area at ss_0 (reverse short-channel effect).
XMNA FLYA FLYB VIN VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; tau 37 us at ss_0
XMNB FLYB FLYA VIN VIN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT PAIR
* Dynamic threshold: each n-well is tied to its gate. With only the plate swing
* as gate drive these stay in weak inversion and stop delivering once the high
* node has fallen a few tens of mV, which sets the pump's current when the clock
* is slow (1.35 kHz for a die trimmed at 27 C and run at ss, 0 C). There length
* pays and width adds only its logarithm: start-up from rest into 10 nA takes
* 20 ms at 3/1, 17 ms at 5/1 and 15 ms at 3/0.7. At 3/0.5 the leakage at ff_70
* takes the unloaded ratio from 1.97 to 1.93.
XMPA VOUT FLYB FLYA FLYB sky130_fd_pr__pfet_01v8_lvt w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB VOUT FLYA FLYB FLYA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends doubler
