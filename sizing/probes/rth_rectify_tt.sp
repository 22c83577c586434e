Rth rectification of the bb2 swing, tt 27 C
* Each variant sits between its own copy of bb2 and a 1 pF vth capacitor.
* bb2 is a 4 us square wave about 0.5 V (2 us chips), and vth starts at the off level as after silence.

.lib cornerMOSlv.lib mos_tt
.temp 27
.param mid=0.5

Vdd vdd 0 1.2
Vmid ref 0 {mid}

* NMOS from a 1/1 replica at 2 nA, replica source on the fixed reference
.subckt rth_nfix bb2 vth ref vdd
Iref vdd g 2n
Xrep g g ref 0 sg13_lv_nmos w=1u l=1u ng=1
Xres bb2 g vth 0 sg13_lv_nmos w=0.15u l=20u ng=1
.ends

* same resistor, replica source on a copy of vth
.subckt rth_nvth bb2 vth ref vdd
Ecopy copy 0 vth 0 1
Iref vdd g 2n
Xrep g g copy 0 sg13_lv_nmos w=1u l=1u ng=1
Xres bb2 g vth 0 sg13_lv_nmos w=0.15u l=20u ng=1
.ends

* NMOS gate on the terminal mean, ideal followers
.subckt rth_nmean bb2 vth ref vdd
Iref vdd gr 1n
Xrep gr gr ref 0 sg13_lv_nmos w=0.15u l=20u ng=1
Eg g 0 vol='v(gr) + (v(bb2) + v(vth))/2 - v(ref)'
Xres bb2 g vth 0 sg13_lv_nmos w=0.15u l=20u ng=1
.ends

* PMOS gate and n-well on the terminal mean, ideal followers
.subckt rth_pmean bb2 vth ref vdd
Iref gr 0 1n
Xrep gr gr ref ref sg13_lv_pmos w=0.15u l=20u ng=1
Ewell well 0 vol='(v(bb2) + v(vth))/2'
Eg g 0 vol='v(gr) + (v(bb2) + v(vth))/2 - v(ref)'
Xres bb2 g vth well sg13_lv_pmos w=0.15u l=20u ng=1
.ends

* PMOS gate and n-well on half the bb2 swing, vth not followed
.subckt rth_phalf bb2 vth ref vdd
Iref gr 0 1n
Xrep gr gr ref ref sg13_lv_pmos w=0.15u l=20u ng=1
Ewell well 0 vol='(v(bb2) + v(ref))/2'
Eg g 0 vol='v(gr) + (v(bb2) - v(ref))/2'
Xres bb2 g vth well sg13_lv_pmos w=0.15u l=20u ng=1
.ends

* complementary pair, each element a copy of its own replica
.subckt rth_pair bb2 vth ref vdd wp=0.15u
In vdd gn 0.5n
Xnrep gn gn ref 0 sg13_lv_nmos w=0.15u l=20u ng=1
Xn bb2 gn vth 0 sg13_lv_nmos w=0.15u l=20u ng=1
Ip gp 0 0.5n
Xprep gp gp ref ref sg13_lv_pmos w={wp} l=20u ng=1
Xp bb2 gp vth ref sg13_lv_pmos w={wp} l=20u ng=1
.ends

* unity-gain transconductor, 2.2 nA tail
.subckt rth_ota bb2 vth ref vdd
It vdd tail 2.2n
Xa mirror bb2 tail tail sg13_lv_pmos w=2u l=5u ng=1
Xb vth vth tail tail sg13_lv_pmos w=2u l=5u ng=1
Xma mirror mirror 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xmb vth mirror 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
.ends

* bb2 copies, the last one centred 30 mV above the reference
Vs16 b16 0 pulse({mid-0.016} {mid+0.016} 0 20n 20n 1.98u 4u)
Vs64 b64 0 pulse({mid-0.064} {mid+0.064} 0 20n 20n 1.98u 4u)
Vs128 b128 0 pulse({mid-0.128} {mid+0.128} 0 20n 20n 1.98u 4u)
Vs64u b64u 0 pulse({mid+0.03-0.064} {mid+0.03+0.064} 0 20n 20n 1.98u 4u)

* variants at three amplitudes
Xnfix16 b16 tnfix16 ref vdd rth_nfix
Xnfix64 b64 tnfix64 ref vdd rth_nfix
Xnfix128 b128 tnfix128 ref vdd rth_nfix
Xnvth16 b16 tnvth16 ref vdd rth_nvth
Xnvth64 b64 tnvth64 ref vdd rth_nvth
Xnvth128 b128 tnvth128 ref vdd rth_nvth
Xnmean16 b16 tnmean16 ref vdd rth_nmean
Xnmean64 b64 tnmean64 ref vdd rth_nmean
Xnmean128 b128 tnmean128 ref vdd rth_nmean
Xpmean16 b16 tpmean16 ref vdd rth_pmean
Xpmean64 b64 tpmean64 ref vdd rth_pmean
Xpmean128 b128 tpmean128 ref vdd rth_pmean
Xphalf16 b16 tphalf16 ref vdd rth_phalf
Xphalf64 b64 tphalf64 ref vdd rth_phalf
Xphalf128 b128 tphalf128 ref vdd rth_phalf
Xpair16 b16 tpair16 ref vdd rth_pair wp=0.15u
Xpair64 b64 tpair64 ref vdd rth_pair wp=0.15u
Xpair128 b128 tpair128 ref vdd rth_pair wp=0.15u
Xwide16 b16 twide16 ref vdd rth_pair wp=0.3u
Xwide64 b64 twide64 ref vdd rth_pair wp=0.3u
Xwide128 b128 twide128 ref vdd rth_pair wp=0.3u
Xota16 b16 tota16 ref vdd rth_ota
Xota64 b64 tota64 ref vdd rth_ota
Xota128 b128 tota128 ref vdd rth_ota
Xwide64u b64u twide64u ref vdd rth_pair wp=0.3u
Xpmean64u b64u tpmean64u ref vdd rth_pmean
Xphalf64u b64u tphalf64u ref vdd rth_phalf

* threshold capacitors
C1 tnfix16 0 1p
C2 tnfix64 0 1p
C3 tnfix128 0 1p
C4 tnvth16 0 1p
C5 tnvth64 0 1p
C6 tnvth128 0 1p
C7 tnmean16 0 1p
C8 tnmean64 0 1p
C9 tnmean128 0 1p
C10 tpmean16 0 1p
C11 tpmean64 0 1p
C12 tpmean128 0 1p
C13 tpair16 0 1p
C14 tpair64 0 1p
C15 tpair128 0 1p
C16 twide16 0 1p
C17 twide64 0 1p
C18 twide128 0 1p
C19 tota16 0 1p
C20 tota64 0 1p
C21 tota128 0 1p
C22 twide64u 0 1p
C23 tpmean64u 0 1p
C24 tphalf16 0 1p
C25 tphalf64 0 1p
C26 tphalf128 0 1p
C27 tphalf64u 0 1p

* small-signal test, 1 mV across each variant with vth held
Vhi hi 0 {mid+0.001}
Vrnfix rnfix 0 {mid}
Xrnfix hi rnfix ref vdd rth_nfix
Vrnvth rnvth 0 {mid}
Xrnvth hi rnvth ref vdd rth_nvth
Vrnmean rnmean 0 {mid}
Xrnmean hi rnmean ref vdd rth_nmean
Vrpmean rpmean 0 {mid}
Xrpmean hi rpmean ref vdd rth_pmean
Vrphalf rphalf 0 {mid}
Xrphalf hi rphalf ref vdd rth_phalf
Vrpair rpair 0 {mid}
Xrpair hi rpair ref vdd rth_pair wp=0.15u
Vrwide rwide 0 {mid}
Xrwide hi rwide ref vdd rth_pair wp=0.3u
Vrota rota 0 {mid}
Xrota hi rota ref vdd rth_ota

.ic v(tnfix16)={mid-0.016} v(tnfix64)={mid-0.064} v(tnfix128)={mid-0.128}
.ic v(tnvth16)={mid-0.016} v(tnvth64)={mid-0.064} v(tnvth128)={mid-0.128}
.ic v(tnmean16)={mid-0.016} v(tnmean64)={mid-0.064} v(tnmean128)={mid-0.128}
.ic v(tpmean16)={mid-0.016} v(tpmean64)={mid-0.064} v(tpmean128)={mid-0.128}
.ic v(tphalf16)={mid-0.016} v(tphalf64)={mid-0.064} v(tphalf128)={mid-0.128}
.ic v(tpair16)={mid-0.016} v(tpair64)={mid-0.064} v(tpair128)={mid-0.128}
.ic v(twide16)={mid-0.016} v(twide64)={mid-0.064} v(twide128)={mid-0.128}
.ic v(tota16)={mid-0.016} v(tota64)={mid-0.064} v(tota128)={mid-0.128}
.ic v(twide64u)={mid+0.03-0.064} v(tpmean64u)={mid+0.03-0.064} v(tphalf64u)={mid+0.03-0.064}

.control
set num_threads=1
option rndseed=1

* hand result
let ut = 1.380649e-23 * 300.15 / 1.602177e-19
let hand16 = 1000 * ut * ln(cosh(0.016 / ut))
let hand64 = 1000 * ut * ln(cosh(0.064 / ut))
let hand128 = 1000 * ut * ln(cosh(0.128 / ut))
echo hand_mv_16 = $&hand16
echo hand_mv_64 = $&hand64
echo hand_mv_128 = $&hand128

* small-signal time constant with 1 pF
op
foreach name nfix nvth nmean pmean phalf pair wide ota
  let tau = 1e6 * 1e-12 * 1e-3 / abs(i(Vr$name))
  echo tau_us_$name = $&tau
end

* vth from silence, 300 periods
tran 40n 1.2m 0 40n
foreach name nfix nvth nmean pmean phalf pair wide ota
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
foreach name wide64u pmean64u phalf64u
  meas tran late avg v(t$name) from=0.8m to=1.2m
  let offset = 1000 * (late - 0.53)
  echo offset_mv_$name = $&offset
end
.endc
.end
