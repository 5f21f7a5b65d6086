* clockgen with both plate loads, 5 kHz clock, input at the header's vdd (0.40 V by default)
.include header.spice
.include ../../circuits/clockgen.spice

* SUPPLY AND CLOCK
* vdd comes from the header (kit.py CORNER VDD), and CLK swings rail to rail
.param supply={vdd}
.param clk_high={supply}
.csparam level={supply}
vsupply supply 0 {supply}
rsupply supply vin 10
vclk clksrc 0 pulse(0 {clk_high} 10u 2u 2u 98u 200u)
rclk clksrc clk 10k
x1 vin 0 clk ph1 ph2 clockgen

* PLATE LOADS
* 40 pF MIM whose top plate returns to the supply through 1 Mohm (one doubler switch),
* with 3% of the MIM on each plate as wire and plate parasitic
vsense1 ph1 bottom1 0
vsense2 ph2 bottom2 0
xcf1 top1 bottom1 sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4
xcf2 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4
cbottom1 bottom1 0 1.2p
cbottom2 bottom2 0 1.2p
ctop1 top1 0 1.2p
ctop2 top2 0 1.2p
rswitch1 top1 rail 1meg
rswitch2 top2 rail 1meg
vrail rail 0 {supply}

* Start in the CLK-low state (PH1 low, PH2 high) and skip the first period.
.ic v(supply)={supply} v(vin)={supply} v(rail)={supply} v(top1)={supply} v(top2)={supply} v(ph1)=0 v(ph2)={supply}
+ v(x1.clkb)={supply} v(x1.clkt)=0 v(x1.qa)={supply} v(x1.qb)=0 v(x1.g2a)=0 v(x1.g1a)={supply}
+ v(x1.g2b)={supply} v(x1.g1b)=0
.tran 2n 600u 0 5n uic

.control
save v(clk) v(ph1) v(ph2) i(vsupply) i(vsense1) i(vsense2)
run

* LEVELS
let mid = level / 2
let low = level * 0.1
let high = level * 0.9

* DELAY, CLK MID-SWING TO PLATE MID-SWING, FIRST EDGES AFTER 200 US
meas tran delay_ph2_fall trig v(clk) val=$&mid td=200u rise=1 targ v(ph2) val=$&mid td=200u fall=1
meas tran delay_ph1_rise trig v(clk) val=$&mid td=200u rise=1 targ v(ph1) val=$&mid td=200u rise=1
meas tran delay_ph1_fall trig v(clk) val=$&mid td=200u fall=1 targ v(ph1) val=$&mid td=200u fall=1
meas tran delay_ph2_rise trig v(clk) val=$&mid td=200u fall=1 targ v(ph2) val=$&mid td=200u rise=1

* EDGES, 10 TO 90%
meas tran rise_ph1 trig v(ph1) val=$&low td=200u rise=1 targ v(ph1) val=$&high td=200u rise=1
meas tran fall_ph1 trig v(ph1) val=$&high td=200u fall=1 targ v(ph1) val=$&low td=200u fall=1
meas tran rise_ph2 trig v(ph2) val=$&low td=200u rise=1 targ v(ph2) val=$&high td=200u rise=1
meas tran fall_ph2 trig v(ph2) val=$&high td=200u fall=1 targ v(ph2) val=$&low td=200u fall=1

* DEAD TIME PER TRANSITION, FALLING PLATE MID-SWING TO RISING PLATE MID-SWING
meas tran dead_ph2_ph1 trig v(ph2) val=$&mid td=200u fall=1 targ v(ph1) val=$&mid td=200u rise=1
meas tran dead_ph1_ph2 trig v(ph1) val=$&mid td=200u fall=1 targ v(ph2) val=$&mid td=200u rise=1

* DEAD TIME AND OVERLAP AT MID-SWING, AVERAGED
* linearize resamples at the 2 ns print step. Periods 2 and 3 hold four
* transitions, so the integrals are divided by four.
linearize v(clk) v(ph1) v(ph2) i(vsupply) i(vsense1) i(vsense2)
let mid = level / 2
let both_low = (v(ph1) lt mid) * (v(ph2) lt mid)
let both_high = (v(ph1) gt mid) * (v(ph2) gt mid)
meas tran low_time integ both_low from=200u to=600u
meas tran high_time integ both_high from=200u to=600u
let dead_us = low_time / 4 * 1e6
let overlap_us = high_time / 4 * 1e6
let dead_pct = low_time / 4 / 200u * 100

* INPUT CURRENT OVER TWO WHOLE PERIODS
* Plate charge is what the pull-ups deliver into the loads: all of it while a
* plate is high, the charging part while it is low. The rest is overhead.
let plate1 = (v(ph1) gt mid) * i(vsense1) + (v(ph1) le mid) * (i(vsense1) gt 0) * i(vsense1)
let plate2 = (v(ph2) gt mid) * i(vsense2) + (v(ph2) le mid) * (i(vsense2) gt 0) * i(vsense2)
let iplate = plate1 + plate2
let ivin = -i(vsupply)
meas tran ivin_avg avg ivin from=200u to=600u
meas tran iplate_avg avg iplate from=200u to=600u
let overhead_na = (ivin_avg - iplate_avg) * 1e9
let ivin_na = ivin_avg * 1e9

print dead_us dead_pct overlap_us ivin_na overhead_na
.endc
.end
