Rth fixes at ss_cold, ss -40 C
* Same circuits as the tt deck, replica currents scaled as the PTAT reference (x0.70).

.lib cornerMOSlv.lib mos_ss
.temp -40
.param mid=0.5 scale=0.70

Vdd vdd 0 1.08
Vmid ref 0 {mid}

* PMOS gate and n-well on the terminal mean, ideal followers
.subckt rth_pmean bb2 vth ref vdd
Iref gr 0 {1n*scale}
Xrep gr gr ref ref sg13_lv_pmos w=0.15u l=20u ng=1
Ewell well 0 vol='(v(bb2) + v(vth))/2'
Eg g 0 vol='v(gr) + (v(bb2) + v(vth))/2 - v(ref)'
Xres bb2 g vth well sg13_lv_pmos w=0.15u l=20u ng=1
.ends

* PMOS gate and n-well on half the bb2 swing, vth not followed
.subckt rth_phalf bb2 vth ref vdd
Iref gr 0 {1n*scale}
Xrep gr gr ref ref sg13_lv_pmos w=0.15u l=20u ng=1
Ewell well 0 vol='(v(bb2) + v(ref))/2'
Eg g 0 vol='v(gr) + (v(bb2) - v(ref))/2'
Xres bb2 g vth well sg13_lv_pmos w=0.15u l=20u ng=1
.ends

* complementary pair, each element a copy of its own replica
.subckt rth_pair bb2 vth ref vdd wp=0.15u
In vdd gn {0.5n*scale}
Xnrep gn gn ref 0 sg13_lv_nmos w=0.15u l=20u ng=1
Xn bb2 gn vth 0 sg13_lv_nmos w=0.15u l=20u ng=1
Ip gp 0 {0.5n*scale}
Xprep gp gp ref ref sg13_lv_pmos w={wp} l=20u ng=1
Xp bb2 gp vth ref sg13_lv_pmos w={wp} l=20u ng=1
.ends

* bb2 copies, the last one centred 30 mV above the reference
Vs16 b16 0 pulse({mid-0.016} {mid+0.016} 0 20n 20n 1.98u 4u)
Vs64 b64 0 pulse({mid-0.064} {mid+0.064} 0 20n 20n 1.98u 4u)
Vs128 b128 0 pulse({mid-0.128} {mid+0.128} 0 20n 20n 1.98u 4u)
Vs64u b64u 0 pulse({mid+0.03-0.064} {mid+0.03+0.064} 0 20n 20n 1.98u 4u)

* variants at three amplitudes
Xpmean16 b16 tpmean16 ref vdd rth_pmean
Xpmean64 b64 tpmean64 ref vdd rth_pmean
Xpmean128 b128 tpmean128 ref vdd rth_pmean
Xphalf16 b16 tphalf16 ref vdd rth_phalf
Xphalf64 b64 tphalf64 ref vdd rth_phalf
Xphalf128 b128 tphalf128 ref vdd rth_phalf
Xwide16 b16 twide16 ref vdd rth_pair wp=0.3u
Xwide64 b64 twide64 ref vdd rth_pair wp=0.3u
Xwide128 b128 twide128 ref vdd rth_pair wp=0.3u
Xpmean64u b64u tpmean64u ref vdd rth_pmean
Xphalf64u b64u tphalf64u ref vdd rth_phalf
Xwide64u b64u twide64u ref vdd rth_pair wp=0.3u

* threshold capacitors
C1 tpmean16 0 1p
C2 tpmean64 0 1p
C3 tpmean128 0 1p
C4 tphalf16 0 1p
C5 tphalf64 0 1p
C6 tphalf128 0 1p
C7 twide16 0 1p
C8 twide64 0 1p
C9 twide128 0 1p
C10 tpmean64u 0 1p
C11 tphalf64u 0 1p
C12 twide64u 0 1p

* small-signal test, 1 mV across each variant with vth held
Vhi hi 0 {mid+0.001}
Vrpmean rpmean 0 {mid}
Xrpmean hi rpmean ref vdd rth_pmean
Vrphalf rphalf 0 {mid}
Xrphalf hi rphalf ref vdd rth_phalf
Vrwide rwide 0 {mid}
Xrwide hi rwide ref vdd rth_pair wp=0.3u

.ic v(tpmean16)={mid-0.016} v(tpmean64)={mid-0.064} v(tpmean128)={mid-0.128}
.ic v(tphalf16)={mid-0.016} v(tphalf64)={mid-0.064} v(tphalf128)={mid-0.128}
.ic v(twide16)={mid-0.016} v(twide64)={mid-0.064} v(twide128)={mid-0.128}
.ic v(tpmean64u)={mid+0.03-0.064} v(tphalf64u)={mid+0.03-0.064} v(twide64u)={mid+0.03-0.064}

.control
set num_threads=1
option rndseed=1

* hand result
let ut = 1.380649e-23 * 233.15 / 1.602177e-19
let hand16 = 1000 * ut * ln(cosh(0.016 / ut))
let hand64 = 1000 * ut * ln(cosh(0.064 / ut))
let hand128 = 1000 * ut * ln(cosh(0.128 / ut))
echo hand_mv_16 = $&hand16
echo hand_mv_64 = $&hand64
echo hand_mv_128 = $&hand128

* small-signal time constant with 1 pF
op
foreach name pmean phalf wide
  let tau = 1e6 * 1e-12 * 1e-3 / abs(i(Vr$name))
  echo tau_us_$name = $&tau
end

* vth from silence, 300 periods
tran 40n 1.2m 0 40n
foreach name pmean phalf wide
  foreach amp 16 64 128
    meas tran late avg v(t$name$amp) from=0.8m to=1.2m
    meas tran early avg v(t$name$amp) from=0.4m to=0.8m
    meas tran pre avg v(t$name$amp) from=60u to=64u
    meas tran top max v(t$name$amp) from=1.16m to=1.2m
    meas tran bottom min v(t$name$amp) from=1.16m to=1.2m
    let offset = 1000 * (late - 0.5)
    let drift = 1000 * (late - early)
    let preamble = 1000 * (pre - 0.5)
    let ripple = 1000 * (top - bottom)
    echo offset_mv_$name$amp = $&offset
    echo drift_mv_$name$amp = $&drift
    echo preamble_mv_$name$amp = $&preamble
    echo ripple_mv_$name$amp = $&ripple
  end
end
foreach name pmean64u phalf64u wide64u
  meas tran late avg v(t$name) from=0.8m to=1.2m
  let offset = 1000 * (late - 0.53)
  echo offset_mv_$name = $&offset
end
.endc
.end
