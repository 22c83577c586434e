Rth Gm-C probe at ss_cold: pair 1 x 0.3/10.0 in series, tail 6 units, Cth 25 x 40 fF
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40

* Ideal: the supply and the bb2 square waves.
Vdd vdd 0 dc 1.08 pwl(0 0 1u 1.08)
* core
Xpa1 vp vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpb1 sensed vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpa2 vp vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpb2 sensed vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Vcore sensed vc 0
Xc1 vc vc vn 0 sg13_lv_nmos w=2u l=1u ng=1
Xc2 vp vc drain2 0 sg13_lv_nmos w=2u l=1u ng=1
Xn1 vn vn 0 0 sg13_lv_nmos w=4u l=4u ng=1
Xn2_1 drain2 vn rbtop 0 sg13_lv_nmos w=4u l=4u ng=1
Xn2_2 drain2 vn rbtop 0 sg13_lv_nmos w=4u l=4u ng=1
Xn2_3 drain2 vn rbtop 0 sg13_lv_nmos w=4u l=4u ng=1
Xrb1 rbtop rb1 0 rppd w=0.5u l=25u
Xrb2 rb1 rb2 0 rppd w=0.5u l=25u
Xrb3 rb2 rb3 0 rppd w=0.5u l=25u
Xrb4 rb3 rb4 0 rppd w=0.5u l=25u
Xrb5 rb4 rb5 0 rppd w=0.5u l=25u
Xrb6 rb5 rb6 0 rppd w=0.5u l=25u
Xrb7 rb6 rb7 0 rppd w=0.5u l=25u
Xrb8 rb7 rb8 0 rppd w=0.5u l=25u
Xrb9 rb8 rb9 0 rppd w=0.5u l=25u
Xrb10 rb9 rb10 0 rppd w=0.5u l=25u
Xrb11 rb10 rb11 0 rppd w=0.5u l=25u
Xrb12 rb11 rb12 0 rppd w=0.5u l=25u
Xrb13 rb12 rb13 0 rppd w=0.5u l=25u
Xrb14 rb13 rb14 0 rppd w=0.5u l=25u
Xrb15 rb14 rb15 0 rppd w=0.5u l=25u
Xrb16 rb15 rb16 0 rppd w=0.5u l=25u
Xrb17 rb16 rb17 0 rppd w=0.5u l=25u
Xrb18 rb17 rb18 0 rppd w=0.5u l=25u
Xrb19 rb18 rb19 0 rppd w=0.5u l=25u
Xrb20 rb19 rb20 0 rppd w=0.5u l=25u
Xrb21 rb20 rb21 0 rppd w=0.5u l=25u
Xrb22 rb21 rb22 0 rppd w=0.5u l=25u
Xrb23 rb22 rb23 0 rppd w=0.5u l=25u
Xrb24 rb23 rb24 0 rppd w=0.5u l=25u
Xrb25 rb24 rb25 0 rppd w=0.5u l=25u
Xrb26 rb25 rb26 0 rppd w=0.5u l=25u
Xrb27 rb26 0 0 rppd w=0.5u l=25u
* start-up
Vstart vdd startsrc 0
Xstart vn hold startsrc vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xrelease hold vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xhold hold 0 cap_cmim w=5.11u l=5.11u
* replicas
Xpref vref vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnref1 vref vref nref_1 0 sg13_lv_nmos w=0.25u l=20u ng=1
Xnref2 nref_1 vref 0 0 sg13_lv_nmos w=0.25u l=20u ng=1
Xpbd vbd vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpdiode1 0 0 vbd vbd sg13_lv_pmos w=0.15u l=20u ng=1
Vs16_0 b16_0 0 pulse(0.40745 0.43945 20u 0.5u 0.5u 1.5u 4u)
Xt16_0_1 t16_0_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_2 t16_0_2 vp t16_0_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_3 t16_0_3 vp t16_0_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_4 t16_0_4 vp t16_0_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_5 t16_0_5 vp t16_0_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_6 tail16_0 vp t16_0_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xa16_00 d16_0_2 b16_0 tail16_0 vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xb16_00 v16_0 v16_0 tail16_0 vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xm16_0_2 d16_0_2 d16_0_2 d16_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo16_0_2 v16_0 d16_0_2 o16_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xm16_0_1 d16_0_1 d16_0_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo16_0_1 o16_0_1 d16_0_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xc16_0_1 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_2 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_3 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_4 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_5 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_6 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_7 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_8 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_9 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_10 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_11 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_12 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_13 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_14 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_15 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_16 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_17 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_18 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_19 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_20 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_21 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_22 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_23 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_24 v16_0 0 cap_cmim w=5.11u l=5.11u
Xc16_0_25 v16_0 0 cap_cmim w=5.11u l=5.11u
.ic v(v16_0)=0.42345
Vs64_0 b64_0 0 pulse(0.35945 0.48745 20u 0.5u 0.5u 1.5u 4u)
Xt64_0_1 t64_0_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_2 t64_0_2 vp t64_0_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_3 t64_0_3 vp t64_0_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_4 t64_0_4 vp t64_0_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_5 t64_0_5 vp t64_0_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_6 tail64_0 vp t64_0_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xa64_00 d64_0_2 b64_0 tail64_0 vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xb64_00 v64_0 v64_0 tail64_0 vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xm64_0_2 d64_0_2 d64_0_2 d64_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo64_0_2 v64_0 d64_0_2 o64_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xm64_0_1 d64_0_1 d64_0_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo64_0_1 o64_0_1 d64_0_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xc64_0_1 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_2 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_3 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_4 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_5 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_6 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_7 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_8 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_9 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_10 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_11 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_12 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_13 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_14 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_15 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_16 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_17 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_18 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_19 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_20 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_21 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_22 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_23 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_24 v64_0 0 cap_cmim w=5.11u l=5.11u
Xc64_0_25 v64_0 0 cap_cmim w=5.11u l=5.11u
.ic v(v64_0)=0.42345
Vs128_0 b128_0 0 pulse(0.29545 0.55145 20u 0.5u 0.5u 1.5u 4u)
Xt128_0_1 t128_0_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_2 t128_0_2 vp t128_0_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_3 t128_0_3 vp t128_0_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_4 t128_0_4 vp t128_0_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_5 t128_0_5 vp t128_0_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_6 tail128_0 vp t128_0_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xa128_00 d128_0_2 b128_0 tail128_0 vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xb128_00 v128_0 v128_0 tail128_0 vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xm128_0_2 d128_0_2 d128_0_2 d128_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo128_0_2 v128_0 d128_0_2 o128_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xm128_0_1 d128_0_1 d128_0_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo128_0_1 o128_0_1 d128_0_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xc128_0_1 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_2 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_3 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_4 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_5 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_6 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_7 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_8 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_9 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_10 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_11 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_12 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_13 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_14 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_15 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_16 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_17 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_18 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_19 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_20 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_21 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_22 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_23 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_24 v128_0 0 cap_cmim w=5.11u l=5.11u
Xc128_0_25 v128_0 0 cap_cmim w=5.11u l=5.11u
.ic v(v128_0)=0.42345
Vhi hi 0 0.424448
Vlo lo 0 0.422448
Vm1 m1 0 0.423448
Vm2 m2 0 0.423448
Xtp_1 tp_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_2 tp_2 vp tp_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_3 tp_3 vp tp_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_4 tp_4 vp tp_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_5 tp_5 vp tp_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_6 tailp vp tp_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xap0 dp_2 hi tailp vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xbp0 m1 m1 tailp vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xmp_2 dp_2 dp_2 dp_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xop_2 m1 dp_2 op_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xmp_1 dp_1 dp_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xop_1 op_1 dp_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xtn_1 tn_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_2 tn_2 vp tn_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_3 tn_3 vp tn_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_4 tn_4 vp tn_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_5 tn_5 vp tn_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_6 tailn vp tn_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xan0 dn_2 lo tailn vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xbn0 m2 m2 tailn vdd sg13_lv_pmos w=0.3u l=10.0u ng=1
Xmn_2 dn_2 dn_2 dn_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xon_2 m2 dn_2 on_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xmn_1 dn_1 dn_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xon_1 on_1 dn_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
.control
set num_threads=1
option gmin=1e-15
op
let itail = i(Vm1) * 0
echo "vtail_v = $&v(tailp)"
echo "vmir_v = $&v(dp_2)"
let gmx = (i(Vm1) - i(Vm2)) / 2e-3
echo "gm_s = $&gmx"
let tau = 1e6 * 25 * 4e-14 / abs(gmx)
echo "tau_us = $&tau"
let ioff = (i(Vm1) + i(Vm2)) / 2 / abs(gmx) * 1000
echo "sys_offset_mv = $&ioff"
tran 20n 800.0u 0 20n uic
meas tran m1_16_0 avg v(v16_0) from=200.0u to=400.0u
let off = 1000 * (m1_16_0 - 0.423448)
echo "offset1_mv_16_0 = $&off"
meas tran m2_16_0 avg v(v16_0) from=400.0u to=600.0u
let off = 1000 * (m2_16_0 - 0.423448)
echo "offset2_mv_16_0 = $&off"
meas tran m3_16_0 avg v(v16_0) from=600.0u to=800.0u
let off = 1000 * (m3_16_0 - 0.423448)
echo "offset3_mv_16_0 = $&off"
meas tran m1_64_0 avg v(v64_0) from=200.0u to=400.0u
let off = 1000 * (m1_64_0 - 0.423448)
echo "offset1_mv_64_0 = $&off"
meas tran m2_64_0 avg v(v64_0) from=400.0u to=600.0u
let off = 1000 * (m2_64_0 - 0.423448)
echo "offset2_mv_64_0 = $&off"
meas tran m3_64_0 avg v(v64_0) from=600.0u to=800.0u
let off = 1000 * (m3_64_0 - 0.423448)
echo "offset3_mv_64_0 = $&off"
meas tran m1_128_0 avg v(v128_0) from=200.0u to=400.0u
let off = 1000 * (m1_128_0 - 0.423448)
echo "offset1_mv_128_0 = $&off"
meas tran m2_128_0 avg v(v128_0) from=400.0u to=600.0u
let off = 1000 * (m2_128_0 - 0.423448)
echo "offset2_mv_128_0 = $&off"
meas tran m3_128_0 avg v(v128_0) from=600.0u to=800.0u
let off = 1000 * (m3_128_0 - 0.423448)
echo "offset3_mv_128_0 = $&off"
.endc
.end
