Slicer offset: trip point of one mismatch sample at tt from a DC sweep of bb2 around vth
* sizing.slicer puts mos_tt_mismatch, .option seed, vdd, the unit current, the common mode and the
* .include of the generated slicer.spice right after this title. The kit draws delvto, factuo, w
* and l of every instance, bias diodes included, and each seed is one sample.
.csparam vdd={vdd} vcm={vcm}

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Xbias vbp vbn vbias 0 slicer_bias
Ibp vbp 0 {iunit}
Ibn vbias vbn {iunit}

Vinn inn 0 {vcm}
Vinp inp 0 {vcm}
Xslicer inp inn dout vbp vbn vdd 0 slicer
Cload dout 0 20f

.control
set num_threads=1
set numdgt=7
let half = vdd / 2
let start = vcm - 0.025
let stop = vcm + 0.025
dc Vinp $&start $&stop 0.05m
meas dc trip when v(dout)=$&half cross=1
let offset_mv = (trip - vcm) * 1000
echo "offset_mv = $&offset_mv"
.endc

.end
