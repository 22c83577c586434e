* rppd: resistance of the extracted tc_rppd resistors over the kit model, operating point at vdd/2

* drawn resistors, each from a1..a4 to b1..b4, bulk on the substrate
Xdut a1 b1 a2 b2 a3 b3 a4 b4 0 tc_rppd
Va1 a1 0 {vdd/2}
Va2 a2 0 {vdd/2}
Va3 a3 0 {vdd/2}
Va4 a4 0 {vdd/2}
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

* kit model at the same w, l and segments in series
XR1 r1 0 0 rppd w=0.5u l=0.5u
XR2 r2 0 0 rppd w=0.5u l=20u
XR3_1 r3 m3_1 0 rppd w=0.5u l=10u
XR3_2 m3_1 m3_2 0 rppd w=0.5u l=10u
XR3_3 m3_2 m3_3 0 rppd w=0.5u l=10u
XR3_4 m3_3 0 0 rppd w=0.5u l=10u
XR4_1 r4 m4_1 0 rppd w=1u l=4u
XR4_2 m4_1 m4_2 0 rppd w=1u l=4u
XR4_3 m4_2 0 0 rppd w=1u l=4u
Vr1 r1 0 {vdd/2}
Vr2 r2 0 {vdd/2}
Vr3 r3 0 {vdd/2}
Vr4 r4 0 {vdd/2}

.control
set num_threads=1
op

* An open resistor would divide by zero below and print an empty figure, so the run stops instead
if abs(i(va1)) < 1e-3 * abs(i(vr1))
  echo "rppd: resistor 1 of tc_rppd is open"
  quit 1
end
if abs(i(va2)) < 1e-3 * abs(i(vr2))
  echo "rppd: resistor 2 of tc_rppd is open"
  quit 1
end
if abs(i(va3)) < 1e-3 * abs(i(vr3))
  echo "rppd: resistor 3 of tc_rppd is open"
  quit 1
end
if abs(i(va4)) < 1e-3 * abs(i(vr4))
  echo "rppd: resistor 4 of tc_rppd is open"
  quit 1
end

let ratio1 = i(vr1) / i(va1)
let ratio2 = i(vr2) / i(va2)
let ratio3 = i(vr3) / i(va3)
let ratio4 = i(vr4) / i(va4)
let model1 = v(r1) / abs(i(vr1))
let model2 = v(r2) / abs(i(vr2))
let model3 = v(r3) / abs(i(vr3))
let model4 = v(r4) / abs(i(vr4))
echo "r_model_ohm = $&model1"
echo "r_model_ohm = $&model2"
echo "r_model_ohm = $&model3"
echo "r_model_ohm = $&model4"
echo "r_ratio = $&ratio1"
echo "r_ratio = $&ratio2"
echo "r_ratio = $&ratio3"
echo "r_ratio = $&ratio4"
.endc

.end
