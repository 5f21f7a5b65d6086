* Doubler and capacitor array, steady-state transient
.include header.spice
.include doubler.spice
.include caparray.spice

.param freq=3.75k iload=10n vout0=0.75
.param period={1/freq} half={0.5/freq} edge=3u dead=1u rdrive=3k
.param tstop=8m

* SUPPLY
VTEG teg 0 {vdd}
RTEG teg vin 10

* PLATE DRIVE
* PH2 starts high. A rising edge starts one dead time after the other phase starts
* falling, so the plates are both below mid-swing for that long and never both high.
VPH1 drive1 0 PWL(0 0 {dead} 0 {dead+edge} {vdd} {half} {vdd} {half+edge} 0 {period} 0) r=0
VPH2 drive2 0 PWL(0 {vdd} {edge} 0 {half+dead} 0 {half+dead+edge} {vdd} {period} {vdd}) r=0
RPH1 drive1 ph1 {rdrive}
RPH2 drive2 ph2 {rdrive}

* DEVICE UNDER TEST
XDBL vin vout flya flyb doubler
XCAP flya flyb ph1 ph2 caparray

* WIRE AND WELL ESTIMATES
* The drawn core carries these in its extraction; a block run adds them here.
CBA ph1 0 0.5p
CBB ph2 0 0.5p
CTA flya 0 60f
CTB flyb 0 60f
CNWA flyb 0 8f
CNWB flya 0 8f
XDDN 0 vin sky130_fd_pr__model__parasitic__diode_ps2dn area=118 perim=45

* LOAD
CLOAD vout 0 470p
ILOAD vout 0 {iload}

* PLATE DRIVE CHARGE DRAWN FROM THE SUPPLY
BQ1 q1 0 V={max(-i(VPH1),0)}
BQ2 q2 0 V={max(-i(VPH2),0)}

.ic v(vin)={vdd} v(flya)={vdd} v(flyb)={2*vdd} v(vout)={vout0} v(ph1)=0 v(ph2)={vdd}
.save v(vout) v(vin) v(flya) v(flyb) v(ph1) v(ph2) i(VTEG) v(q1) v(q2)
.tran 0.5u {tstop} 0 0.5u uic

* MEASUREMENTS
.meas tran vout_min MIN v(vout) FROM={tstop-period} TO={tstop}
.meas tran vout_avg AVG v(vout) FROM={tstop-period} TO={tstop}
.meas tran vout_early AVG v(vout) FROM={tstop-2m-period} TO={tstop-2m}
.meas tran ripple PP v(vout) FROM={tstop-period} TO={tstop}
.meas tran vin_avg AVG v(vin) FROM={tstop-4*period} TO={tstop}
.meas tran iteg AVG i(VTEG) FROM={tstop-4*period} TO={tstop}
.meas tran iplate1 AVG v(q1) FROM={tstop-4*period} TO={tstop}
.meas tran iplate2 AVG v(q2) FROM={tstop-4*period} TO={tstop}
.meas tran fly_high MAX v(flya) FROM={tstop-period} TO={tstop}
.meas tran fly_low MIN v(flya) FROM={tstop-period} TO={tstop}
.meas tran drift PARAM='vout_avg-vout_early'
.meas tran ratio PARAM='vout_avg/vin_avg'
.meas tran iin PARAM='-iteg'

.end
