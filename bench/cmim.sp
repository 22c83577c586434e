* cmim: capacitance of the extracted tc_cmim capacitors with their wiring over the kit model

* Every top plate (TopMetal1, PLUS) is driven by its own 1 V AC source at a DC level of vdd, and
* every bottom plate (Metal5, MINUS) is held at 0 V by its own source. Magic's extraction ties the
* substrate to ground. The current of each top source therefore carries the MIM and every
* capacitance of the top plate and its TopMetal1 to the bottom plate and to the substrate, while
* the bottom plate's own capacitance to the substrate is shorted and does not count. All top
* plates move together, so a capacitance between two of them would not count either, and the test
* cell keeps its capacitors 10 um apart, beyond Magic's coupling halo, so that none is extracted.

* The first capacitor is the least that can be drawn and has a row of its own (c_ratio_least).
* c_ratio is the worst of the others, the one with the least room to the nearer limit of its row,
* and c_ratio_size lists every size in order for the figure tables.

* drawn capacitors
Xdut t1 b1 t2 b2 t3 b3 tc_cmim
Vt1 t1 0 dc {vdd} ac 1
Vt2 t2 0 dc {vdd} ac 1
Vt3 t3 0 dc {vdd} ac 1
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* kit model at the same sizes
XR1 r1 0 cap_cmim w=1.14u l=1.145u
XR2 r2 0 cap_cmim w=10u l=10u
XR3 r3 0 cap_cmim w=2u l=20u
Vr1 r1 0 dc {vdd} ac 1
Vr2 r2 0 dc {vdd} ac 1
Vr3 r3 0 dc {vdd} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let drawn1 = -imag(i(vt1)) / omega
let drawn2 = -imag(i(vt2)) / omega
let drawn3 = -imag(i(vt3)) / omega
let model1 = -imag(i(vr1)) / omega
let model2 = -imag(i(vr2)) / omega
let model3 = -imag(i(vr3)) / omega
let ratio1 = drawn1 / model1
let ratio2 = drawn2 / model2
let ratio3 = drawn3 / model3

* limits of cmim_value
let low = 0.98
let high = 1.05

* room to the nearer limit, negative outside
let room2 = ratio2 - low
if high - ratio2 < room2
  let room2 = high - ratio2
end
let room3 = ratio3 - low
if high - ratio3 < room3
  let room3 = high - ratio3
end
let worst = ratio2
if room3 < room2
  let worst = ratio3
end

let femto1 = model1 * 1e15
let femto2 = model2 * 1e15
let femto3 = model3 * 1e15
echo "c_model_ff = $&femto1"
echo "c_model_ff = $&femto2"
echo "c_model_ff = $&femto3"
echo "c_ratio_size = $&ratio1"
echo "c_ratio_size = $&ratio2"
echo "c_ratio_size = $&ratio3"
echo "c_ratio_least = $&ratio1"
echo "c_ratio = $&worst"
.endc

.end
