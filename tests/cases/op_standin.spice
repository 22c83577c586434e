* A stand-in for wur_fe that holds each probed net at a fixed level, for the op bench's own tests.
* The supply sees 500 kOhm, so idd_ua reads 2.4 at 1.2 V. Levels in volts, in the order of the
* op bench's shifts: gate against vbd, pos against vref, bb1 against inn1, bb2 against inn2, vth
* against bb2.
.subckt wur_fe rf dout vdd vss
Rload vdd vss 500k
Vgate gate vss 0.680
Vvbd vbd vss 0.677
Vpos pos vss 0.380
Vvref vref vss 0.383
Vbb1 bb1 vss 0.374
Vinn1 inn1 vss 0.383
Vbb2 bb2 vss 0.381
Vinn2 inn2 vss 0.384
Vvth vth vss 0.3812
Vrelease4 release4 vss 1.2
xbias vss fe_bias_standin
.ends

.subckt fe_bias_standin vss
Vrbtop rbtop vss 0.032
.ends
