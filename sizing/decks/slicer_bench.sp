Slicer bench: trip point, levels and supply current from a DC sweep, input capacitance at 1 MHz, delay of both edges into 20 fF
* sizing.slicer puts the corner (.lib, .temp, vdd, unit current, common mode, overdrive) and the
* .include of the generated slicer.spice right after this title.
* The two bias diodes stand for the bias block's lines. They run from their own supply, so Vdd
* carries the slicer's current alone. vth (inn) sits at the common mode, bb2 (inp) steps from
* 10 mV below it to 10 mV above it and back, with 1 ns edges.
.csparam vdd={vdd} vcm={vcm} od={od}

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Xbias vbp vbn vbias 0 slicer_bias
Ibp vbp 0 {iunit}
Ibn vbias vbn {iunit}

Vinn inn 0 dc {vcm} ac 0
Vinp inp 0 dc {vcm} ac 0 pulse({vcm-od} {vcm+od} 200n 1n 1n 2u 4.4u)
Xslicer inp inn dout vbp vbn vdd 0 slicer
Cload dout 0 20f

.control
set num_threads=1
set numdgt=7
* set before any analysis, whose plot would hold the node vdd under the same name
let half = vdd / 2
let upper = 0.9 * vdd
let lower = 0.1 * vdd
let low = vcm - od
let high = vcm + od

* trip point, levels and currents, 0.05 mV steps over +/-25 mV
let start = vcm - 0.025
let stop = vcm + 0.025
dc Vinp $&start $&stop 0.05m
let idd = -i(Vdd)
meas dc trip when v(dout)=$&half cross=1
meas dc idd_low find idd at=$&low
meas dc idd_high find idd at=$&high
meas dc idd_peak max idd
meas dc dout_low find v(dout) at=$&low
meas dc dout_high find v(dout) at=$&high
let offset_mv = (trip - vcm) * 1000
let idd_low_na = idd_low * 1e9
let idd_high_na = idd_high * 1e9
let idd_peak_na = idd_peak * 1e9
echo "offset_mv = $&offset_mv"
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
echo "idd_peak_na = $&idd_peak_na"
echo "dout_low_v = $&dout_low"
echo "dout_high_v = $&dout_high"

* gm/Id of the pair and the mirror with equal inputs
op
let pair = @n.xslicer.xpair_a1.nsg13_lv_pmos[gm] / @n.xslicer.xpair_a1.nsg13_lv_pmos[ids]
let mirror = @n.xslicer.xmirror_ref1.nsg13_lv_nmos[gm] / @n.xslicer.xmirror_ref1.nsg13_lv_nmos[ids]
echo "gm_over_id_pair = $&pair"
echo "gm_over_id_mirror = $&mirror"

* input capacitance at 1 MHz in both states, C = Im(I) / (2 pi f) for 1 V
alter @vinp[dc] = $&low
alter @vinp[acmag] = 1
ac lin 1 1meg 1meg
let cin = imag(-i(Vinp)) / (2 * pi * 1e6) * 1e15
echo "cin_inp_low_ff = $&cin"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 1meg 1meg
let cin = imag(-i(Vinn)) / (2 * pi * 1e6) * 1e15
echo "cin_inn_low_ff = $&cin"
alter @vinp[dc] = $&high
ac lin 1 1meg 1meg
let cin = imag(-i(Vinn)) / (2 * pi * 1e6) * 1e15
echo "cin_inn_high_ff = $&cin"
alter @vinn[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 1meg 1meg
let cin = imag(-i(Vinp)) / (2 * pi * 1e6) * 1e15
echo "cin_inp_high_ff = $&cin"
alter @vinp[acmag] = 0
alter @vinp[dc] = $&vcm

* both edges, 1 ns steps
tran 1n 4.2u 0 1n
meas tran in_rise when v(inp)=$&vcm rise=1
meas tran out_rise when v(dout)=$&half rise=1
meas tran in_fall when v(inp)=$&vcm fall=1
meas tran out_fall when v(dout)=$&half fall=1
let delay_rise_ns = (out_rise - in_rise) * 1e9
let delay_fall_ns = (out_fall - in_fall) * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* dout once it has reached 90% of its swing, to catch a double transition
meas tran reach_high when v(dout)=$&upper rise=1
meas tran reach_low when v(dout)=$&lower fall=1
meas tran settled_high_min min v(dout) from=$&reach_high to=$&in_fall
meas tran settled_low_max max v(dout) from=$&reach_low to=4.2u
echo "settled_high_min_v = $&settled_high_min"
echo "settled_low_max_v = $&settled_low_max"

* kick on the bias lines, which the chain shares
meas tran vbp_min min v(vbp)
meas tran vbp_max max v(vbp)
meas tran vbn_min min v(vbn)
meas tran vbn_max max v(vbn)
let vbp_kick_mv = (vbp_max - vbp_min) * 1000
let vbn_kick_mv = (vbn_max - vbn_min) * 1000
echo "vbp_kick_mv = $&vbp_kick_mv"
echo "vbn_kick_mv = $&vbn_kick_mv"
.endc

.end
