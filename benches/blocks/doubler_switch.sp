* Doubler switches at fixed port voltages
.include header.spice
.include doubler.spice

VIN vin 0 {vdd}
VFA flya 0 {vdd+0.05}
VFB flyb 0 {2*vdd}
VO vout 0 {2*vdd-0.05}
XDBL vin vout flya flyb doubler

* WELL ESTIMATES
* The drawn core carries these in its extraction; a block run adds them here.
CNWA flyb 0 8f
CNWB flya 0 8f
XDDN 0 vin sky130_fd_pr__model__parasitic__diode_ps2dn area=118 perim=45

.control
* NMOS ON
* FLYA 50 mV above VIN, gate at twice VIN
op
let ron_n = 0.05/abs(@m.xdbl.xmna.msky130_fd_pr__nfet_01v8_lvt[id])
print ron_n

* PMOS ON
* FLYB 50 mV above VOUT, gate and well at VIN
alter VFA dc=0.4
op
let ron_p = 0.05/abs(@m.xdbl.xmpb.msky130_fd_pr__pfet_01v8_lvt[id])
let ijunction_on = @m.xdbl.xmpb.msky130_fd_pr__pfet_01v8_lvt[ibs] + @m.xdbl.xmpb.msky130_fd_pr__pfet_01v8_lvt[ibd]
print ron_p ijunction_on

* HOLD
* FLYA at VIN, FLYB at the loaded output at the end of its transfer
alter VFB dc=0.74
alter VO dc=0.74
op
let ileak_p = @m.xdbl.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let ijunction_drain = @m.xdbl.xmpb.msky130_fd_pr__pfet_01v8_lvt[ibd]
let ijunction_source = @m.xdbl.xmpb.msky130_fd_pr__pfet_01v8_lvt[ibs]
let ileak_n = @m.xdbl.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]
let iloss_vout = -i(VO)
let iloss_fly = -i(VFB)
let iloss_total = iloss_vout + iloss_fly
print ileak_p ijunction_drain ijunction_source ileak_n iloss_vout iloss_fly iloss_total
.endc

.end
