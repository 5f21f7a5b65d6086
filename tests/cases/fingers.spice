* three fingers of one device written as Magic writes them, drain and source alternating,
* a fourth finger on another gate, and a capacitor
.subckt pair D G S B G2
X0 S G D B sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X1 D G S B sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.3 ps=2.0 w=1 l=0.5
X2 S G D B sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=2 l=0.5
X3 D G2 S B sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 D S sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 D S 1e-15
.ends pair
