* Doubler and capacitor array, steady state with the output pair's vertical PNPs
.include header.spice
.include doubler.spice
.include caparray.spice

.param freq=3.75k iload=10n vout0=0.75
.param period={1/freq} half={0.5/freq} edge=3u dead=1u rdrive=3k
.param tstop=8m

* The kit's PNP has a fixed 0.68 x 0.68 um emitter (0.4624 um2) and no area parameter,
* so each p+ junction of 0.87 um2 (ad, as) is matched with the instance multiplier.
.param pnpm={0.87/(0.68*0.68)}

* SUPPLY
VTEG teg 0 {vdd}
RTEG teg vin 10

* PLATE DRIVE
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

* VERTICAL PNPS
* Emitter on each p+ junction of XMPA (well on FLYB) and XMPB (well on FLYA), collector
* on the substrate through VPNP. The emitter-base diode is also in the MOS model, so it
* is counted twice, which overstates the base current by about 1/bf only.
VPNP sub 0 0
XQAS sub flyb flya sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pnpm}  ; XMPA source
XQAD sub flyb vout sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pnpm}  ; XMPA drain
XQBS sub flya flyb sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pnpm}  ; XMPB source
XQBD sub flya vout sky130_fd_pr__pnp_05v5_W0p68L0p68 m={pnpm}  ; XMPB drain

* LOAD
CLOAD vout 0 470p
ILOAD vout 0 {iload}

* PLATE DRIVE CHARGE DRAWN FROM THE SUPPLY
BQ1 q1 0 V={max(-i(VPH1),0)}
BQ2 q2 0 V={max(-i(VPH2),0)}

.ic v(vin)={vdd} v(flya)={vdd} v(flyb)={2*vdd} v(vout)={vout0} v(ph1)=0 v(ph2)={vdd}
.save v(vout) v(vin) v(flya) v(flyb) v(ph1) v(ph2) i(VTEG) v(q1) v(q2) i(VPNP)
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
.meas tran isubstrate AVG i(VPNP) FROM={tstop-4*period} TO={tstop}
.meas tran fly_high MAX v(flya) FROM={tstop-period} TO={tstop}
.meas tran fly_low MIN v(flya) FROM={tstop-period} TO={tstop}
.meas tran drift PARAM='vout_avg-vout_early'
.meas tran ratio PARAM='vout_avg/vin_avg'
.meas tran iin PARAM='-iteg'

.end
