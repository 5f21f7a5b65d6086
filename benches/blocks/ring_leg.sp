* Ring footer leg, enabled and disabled, with 0.4 V across it
.include header.spice

* LEG AS IN DLS_INV
* one unit: the lvt enable above two native fingers
VF f 0 0.4
VD d 0 0
XE f d t 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA t 0 m 0 sky130_fd_pr__nfet_05v0_nvt w=1.05 l=25 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XB m 0 0 0 sky130_fd_pr__nfet_05v0_nvt w=1.05 l=25 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

.control
* DISABLED
op
let off = -i(VF)
let vgs = -v(t)
echo "leg_off_a = $&off"
echo "enable_vgs_off_v = $&vgs"

* ENABLED
alter VD dc=0.4
op
let on = -i(VF)
echo "leg_on_a = $&on"
.endc
.end
