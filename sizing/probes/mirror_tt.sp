Mirror units and 1:4 mirrors on the kit model at tt 27 C: inversion level, ratio error, leakage share
* The mirrors are the tc_mirror stand-in, each output drain held at its reference drain by a unity VCVS.
* n is taken from the peak of gm/Id on one unit (the weak-inversion plateau), so gm*n*UT/Id is 1 there.
* The leakage copies repeat the NMOS and PMOS mirrors with the bulk and the gates of the output units on
* sensed sources, so their drain junction and gate currents can be read apart from the channel current.
* A third pair of mirrors holds its outputs at vdd/2 instead, to show what equal drains hide.

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param iref=10n
.include standin/tc_mirror.spice

* mirrors under test
Xdut dref1 dout1 0 dref2 dout2 vdd tc_mirror
Vdd vdd 0 {vdd}
Iref1 0 dref1 {iref}
Iref2 dref2 0 {iref}
Eout1 hold1 0 dref1 0 1
Vout1 hold1 dout1 0
Eout2 hold2 0 dref2 0 1
Vout2 hold2 dout2 0

* copies with the outputs at vdd/2
Xhalf href1 hout1 0 href2 hout2 vdd tc_mirror
Ihref1 0 href1 {iref}
Ihref2 href2 0 {iref}
Vhout1 hout1 0 {vdd/2}
Vhout2 hout2 0 {vdd/2}

* leakage copies: output units with bulk and gates on their own sensed sources
XLN1 lref1 lref1 0 0 sg13_lv_nmos w=2u l=2u ng=2
XLN2 lout1 lgate1 0 lbulk1 sg13_lv_nmos w=2u l=2u ng=2
XLN3 lout1 lgate1 0 lbulk1 sg13_lv_nmos w=2u l=2u ng=2
XLN4 lout1 lgate1 0 lbulk1 sg13_lv_nmos w=2u l=2u ng=2
XLN5 lout1 lgate1 0 lbulk1 sg13_lv_nmos w=2u l=2u ng=2
Ilref1 0 lref1 {iref}
Elout1 lhold1 0 lref1 0 1
Vlout1 lhold1 lout1 0
Elgate1 lgh1 0 lref1 0 1
Vlgate1 lgh1 lgate1 0
Vlbulk1 lbulk1 0 0
XLP1 lref2 lref2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XLP2 lout2 lgate2 vdd lbulk2 sg13_lv_pmos w=2u l=2u ng=2
XLP3 lout2 lgate2 vdd lbulk2 sg13_lv_pmos w=2u l=2u ng=2
XLP4 lout2 lgate2 vdd lbulk2 sg13_lv_pmos w=2u l=2u ng=2
XLP5 lout2 lgate2 vdd lbulk2 sg13_lv_pmos w=2u l=2u ng=2
Ilref2 lref2 0 {iref}
Elout2 lhold2 0 lref2 0 1
Vlout2 lhold2 lout2 0
Elgate2 lgh2 0 lref2 0 1
Vlgate2 lgh2 lgate2 0
Vlbulk2 lbulk2 vdd 0

* one unit of each kind for gm/Id, drain 0.4 V from its source
XUN un ug 0 0 sg13_lv_nmos w=2u l=2u ng=2
Vun un 0 0.4
Vug ug 0 0
XUP up upg vdd vdd sg13_lv_pmos w=2u l=2u ng=2
Vup up 0 {vdd-0.4}
Vupg vdd upg 0

.control
set num_threads=1
let kelvin = 27 + 273.15
let ut = 1.380649e-23 * kelvin / 1.602176634e-19

* inversion level of one unit
dc Vug -0.3 1 1m
let idn = -i(Vun)
let gmidn = deriv(idn) / idn
let nn = 1 / (vecmax(gmidn) * ut)
meas dc vgs_unit_n when idn=10n
meas dc gmid_n find gmidn when idn=10n
meas dc gmid_n_100n find gmidn when idn=100n
let sat_n = gmid_n * nn * ut
let sat_n_100n = gmid_n_100n * nn * ut
echo "n_nmos = $&nn"
echo "gm_n_ut_over_id_nmos_10n = $&sat_n"
echo "gm_n_ut_over_id_nmos_100n = $&sat_n_100n"
dc Vupg -0.3 1 1m
let idp = i(Vup)
let gmidp = deriv(idp) / idp
let np = 1 / (vecmax(gmidp) * ut)
meas dc vsg_unit_p when idp=10n
meas dc gmid_p find gmidp when idp=10n
meas dc gmid_p_100n find gmidp when idp=100n
let sat_p = gmid_p * np * ut
let sat_p_100n = gmid_p_100n * np * ut
echo "n_pmos = $&np"
echo "gm_n_ut_over_id_pmos_10n = $&sat_p"
echo "gm_n_ut_over_id_pmos_100n = $&sat_p_100n"

* mirrors at 1, 10 and 100 nA
foreach current 1n 10n 100n
  alterparam iref = $current
  reset
  op
  let error1 = abs(i(Vout1) / 4 / $current - 1) * 100
  let error2 = abs(-i(Vout2) / 4 / $current - 1) * 100
  let vg1 = v(dref1)
  let vg2 = v(vdd) - v(dref2)
  let bulk1 = abs(i(Vlbulk1)) / abs(i(Vlout1))
  let bulk2 = abs(i(Vlbulk2)) / abs(i(Vlout2))
  let gate1 = abs(i(Vlgate1)) / abs(i(Vlout1))
  let gate2 = abs(i(Vlgate2)) / abs(i(Vlout2))
  let half1 = -i(Vhout1) / 4 / $current
  let half2 = i(Vhout2) / 4 / $current
  echo "iref = $current"
  echo "ratio_error_pct_nmos = $&error1"
  echo "ratio_error_pct_pmos = $&error2"
  echo "vgs_ref_nmos = $&vg1"
  echo "vsg_ref_pmos = $&vg2"
  echo "bulk_share_nmos = $&bulk1"
  echo "bulk_share_pmos = $&bulk2"
  echo "gate_share_nmos = $&gate1"
  echo "gate_share_pmos = $&gate2"
  echo "ratio_at_half_vdd_nmos = $&half1"
  echo "ratio_at_half_vdd_pmos = $&half2"
end
.endc

.end
