* Badstep core alone, unloaded output over VIN with a 5 kHz clock
.param freq=5k period={1/freq} edge=2u tstop=8m

* SUPPLY AND CLOCK
* TEG behind 10 ohm; CLK from a static gate of about 10 kohm with 2 us edges
vteg teg 0 {vdd}
rteg teg vin 10
vclk clksrc 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clksrc clk 10k

xcore vin vout 0 clk ph1 ph2 badstep_core
cload vout 0 470p

* flying caps at VIN with PH1 low, output near where it settles
.ic v(vin)={vdd} v(vout)={2*vdd-0.01} v(xcore.flya)={vdd} v(xcore.flyb)={vdd}
.tran 1u {tstop} 0 2u uic

* measures over the last period (200 us) and one 2 ms earlier; a control block sees no .param
.control
save v(vout) v(vin)
run
meas tran vout_least min v(vout) from=7.8m to=8m
meas tran vout_mean avg v(vout) from=7.8m to=8m
meas tran vout_early avg v(vout) from=5.8m to=6m
meas tran vin_mean avg v(vin) from=7.8m to=8m
let ratio = vout_least / vin_mean
let drift_mv = (vout_mean - vout_early) * 1e3
echo "ratio = $&ratio"
echo "drift_mv = $&drift_mv"
.endc
.end
