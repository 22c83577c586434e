* nmos: drain current of the extracted tc_nmos devices over the kit model, weak inversion

.param vgs=0.35

* drawn devices, drains on their own sources
Xdut d1 g d1s d2 g d2s d3 g d3s d4 g d4s 0 tc_nmos
Vd1 d1 0 {vdd/2}
Vd2 d2 0 {vdd/2}
Vd3 d3 0 {vdd/2}
Vd4 d4 0 {vdd/2}
Vs1 d1s 0 0
Vs2 d2s 0 0
Vs3 d3s 0 0
Vs4 d4s 0 0

* kit model at the same sizes
XR1 r1 g 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XR2 r2 g 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
XR3 r3 g 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
XR4 r4 g 0 0 sg13_lv_nmos w=16u l=0.13u ng=8
Vr1 r1 0 {vdd/2}
Vr2 r2 0 {vdd/2}
Vr3 r3 0 {vdd/2}
Vr4 r4 0 {vdd/2}

Vg g 0 {vgs}

.control
set num_threads=1
op
let ratio1 = i(vd1) / i(vr1)
let ratio2 = i(vd2) / i(vr2)
let ratio3 = i(vd3) / i(vr3)
let ratio4 = i(vd4) / i(vr4)
let model1 = abs(i(vr1)) * 1e9
let model2 = abs(i(vr2)) * 1e9
let model3 = abs(i(vr3)) * 1e9
let model4 = abs(i(vr4)) * 1e9
echo "id_model_na = $&model1"
echo "id_model_na = $&model2"
echo "id_model_na = $&model3"
echo "id_model_na = $&model4"
echo "id_ratio = $&ratio1"
echo "id_ratio = $&ratio2"
echo "id_ratio = $&ratio3"
echo "id_ratio = $&ratio4"
.endc

.end
