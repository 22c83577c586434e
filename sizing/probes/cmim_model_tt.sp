cap_cmim kit model alone at tt 27 C, capacitance against area and perimeter at five sizes
* Each capacitor has its own 1 V AC source on the top plate (PLUS), the bottom plate (MINUS) is
* grounded, and C = Im(I) / (2 pi f) at 1 MHz. The hand figure is 1.5 fF/um2 w l + 0.04 fF/um 2 (w + l).

.lib cornerCAP.lib cap_typ
.temp 27

* w, l in um: least area, square, long, 10 um square, the MIM.g limit
.param w1=1.14 l1=1.145
.param w2=5 l2=5
.param w3=2 l3=20
.param w4=10 l4=10
.param w5=75 l5=75
.csparam w1={w1} l1={l1} w2={w2} l2={l2} w3={w3} l3={l3} w4={w4} l4={l4} w5={w5} l5={l5}

V1 p1 0 dc 0 ac 1
V2 p2 0 dc 0 ac 1
V3 p3 0 dc 0 ac 1
V4 p4 0 dc 0 ac 1
V5 p5 0 dc 0 ac 1
XC1 p1 0 cap_cmim w={w1*1u} l={l1*1u}
XC2 p2 0 cap_cmim w={w2*1u} l={l2*1u}
XC3 p3 0 cap_cmim w={w3*1u} l={l3*1u}
XC4 p4 0 cap_cmim w={w4*1u} l={l4*1u}
XC5 p5 0 cap_cmim w={w5*1u} l={l5*1u}

.control
set num_threads=1
ac lin 1 1meg 1meg
let f = 1e6
let c1 = -imag(i(v1)) / (2 * pi * f) * 1e15
let c2 = -imag(i(v2)) / (2 * pi * f) * 1e15
let c3 = -imag(i(v3)) / (2 * pi * f) * 1e15
let c4 = -imag(i(v4)) / (2 * pi * f) * 1e15
let c5 = -imag(i(v5)) / (2 * pi * f) * 1e15
let h1 = 1.5 * w1 * l1 + 0.04 * 2 * (w1 + l1)
let h2 = 1.5 * w2 * l2 + 0.04 * 2 * (w2 + l2)
let h3 = 1.5 * w3 * l3 + 0.04 * 2 * (w3 + l3)
let h4 = 1.5 * w4 * l4 + 0.04 * 2 * (w4 + l4)
let h5 = 1.5 * w5 * l5 + 0.04 * 2 * (w5 + l5)
let p1 = 0.04 * 2 * (w1 + l1) / h1
let p2 = 0.04 * 2 * (w2 + l2) / h2
let p3 = 0.04 * 2 * (w3 + l3) / h3
let p4 = 0.04 * 2 * (w4 + l4) / h4
let p5 = 0.04 * 2 * (w5 + l5) / h5
echo "c_model_ff = $&c1 hand_ff = $&h1 perimeter_share = $&p1"
echo "c_model_ff = $&c2 hand_ff = $&h2 perimeter_share = $&p2"
echo "c_model_ff = $&c3 hand_ff = $&h3 perimeter_share = $&p3"
echo "c_model_ff = $&c4 hand_ff = $&h4 perimeter_share = $&p4"
echo "c_model_ff = $&c5 hand_ff = $&h5 perimeter_share = $&p5"
.endc

.end
