* cmim on the least capacitor's variants: drawn capacitance with wiring over the kit model

* The same drive as the cmim bench: every top plate has its own 1 V AC source at a DC level of
* vdd, every bottom plate is held at 0 V, and Magic ties the substrate to ground. Each variant is
* its own cell, so no capacitance between two of them is extracted.

* variants, printed in this order
Xdrawn t1 b1 cmim_least_drawn
Xoffset t2 b2 cmim_least_offset
Xwide t3 b3 cmim_least_wide_m5
Xdiamond t4 b4 cmim_least_diamond
Xoctagon t5 b5 cmim_least_octagon
Vt1 t1 0 dc {vdd} ac 1
Vt2 t2 0 dc {vdd} ac 1
Vt3 t3 0 dc {vdd} ac 1
Vt4 t4 0 dc {vdd} ac 1
Vt5 t5 0 dc {vdd} ac 1
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0

* kit model at the same size
XR r 0 cap_cmim w=1.14u l=1.145u
Vr r 0 dc {vdd} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let model = -imag(i(vr)) / omega
let ratio1 = -imag(i(vt1)) / omega / model
let ratio2 = -imag(i(vt2)) / omega / model
let ratio3 = -imag(i(vt3)) / omega / model
let ratio4 = -imag(i(vt4)) / omega / model
let ratio5 = -imag(i(vt5)) / omega / model
let femto = model * 1e15
echo "c_model_ff = $&femto"
echo "c_ratio_least = $&ratio1"
echo "c_ratio_least = $&ratio2"
echo "c_ratio_least = $&ratio3"
echo "c_ratio_least = $&ratio4"
echo "c_ratio_least = $&ratio5"
.endc

.end
