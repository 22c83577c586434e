* mirror: output over reference current of both 1:4 mirrors of the extracted tc_mirror, equal drain voltages

* 10 nA into a reference unit of W/L = 1 keeps every unit in weak inversion at all three corners
* (gm n UT / Id of 0.96 to 1.00, sizing/probes/mirror_*.sp). Each output drain is held at its own
* reference drain voltage by a unity VCVS, so drain conductance and DIBL do not enter the ratio.
.param iref=10n

Xdut dref1 dout1 0 dref2 dout2 vdd tc_mirror
Vdd vdd 0 {vdd}

* NMOS mirror
Iref1 0 dref1 {iref}
Eout1 hold1 0 dref1 0 1
Vout1 hold1 dout1 0

* PMOS mirror
Iref2 dref2 0 {iref}
Eout2 hold2 0 dref2 0 1
Vout2 hold2 dout2 0

.control
set num_threads=1
op

* A missing reference device leaves its current source nothing but gates to drive, and a missing
* output leaves no current to compare, so both stop the run rather than print a figure.
if v(dref1) < 0 or v(dref1) > v(vdd)
  echo "mirror: the NMOS reference gate of tc_mirror is outside the supply, its diode is missing"
  quit 1
end
if v(dref2) < 0 or v(dref2) > v(vdd)
  echo "mirror: the PMOS reference gate of tc_mirror is outside the supply, its diode is missing"
  quit 1
end
if i(Vout1) < 0.5 * @Iref1[dc]
  echo "mirror: the NMOS output of tc_mirror carries less than half a unit"
  quit 1
end
if -i(Vout2) < 0.5 * @Iref2[dc]
  echo "mirror: the PMOS output of tc_mirror carries less than half a unit"
  quit 1
end

let error1 = abs(i(Vout1) / @Iref1[dc] / 4 - 1) * 100
let error2 = abs(-i(Vout2) / @Iref2[dc] / 4 - 1) * 100
let nano1 = @Iref1[dc] * 1e9
let nano2 = @Iref2[dc] * 1e9
let gate1 = v(dref1)
let gate2 = v(vdd) - v(dref2)
echo "iref_na = $&nano1"
echo "iref_na = $&nano2"
echo "vgs_ref_v = $&gate1"
echo "vgs_ref_v = $&gate2"
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
.endc

.end
