* Doubler and capacitor array, start-up from rest
.include header.spice
.include doubler.spice
.include caparray.spice

.param freq=3.75k
.param period={1/freq} half={0.5/freq} edge=3u dead=1u rdrive=3k
.param tstop=20m

* SUPPLY
VTEG teg 0 PWL(0 0 10u {vdd})
RTEG teg vin 10

* PLATE DRIVE
* Clock running from the start, so the ring's own start-up time comes on top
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

.ic v(vin)=0 v(flya)=0 v(flyb)=0 v(vout)=0 v(ph1)=0 v(ph2)=0
.save v(vout)
.tran 0.5u {tstop} 0 0.5u uic

* MEASUREMENTS
.meas tran t_cross WHEN v(vout)=0.6 RISE=1
.meas tran t_start WHEN v(vout)={1.5*vdd} RISE=1
.meas tran vout_end AVG v(vout) FROM={tstop-period} TO={tstop}

.end
