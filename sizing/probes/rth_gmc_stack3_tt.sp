Rth as a Gm-C filter at tt: PMOS pair with its n-well on its source, NMOS mirror of 3 stacked diodes, tail from the bias block
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* Ideal: the supply and the bb2 square waves.
Vdd vdd 0 dc 1.2 pwl(0 0 1u 1.2)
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
Vs16_0 b16_0 0 pulse(0.37254 0.40454 20u 0.5u 0.5u 1.5u 4u)
Xt16_0_1 t16_0_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_2 t16_0_2 vp t16_0_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_3 t16_0_3 vp t16_0_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_4 t16_0_4 vp t16_0_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_5 t16_0_5 vp t16_0_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_6 t16_0_6 vp t16_0_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_7 t16_0_7 vp t16_0_6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_8 t16_0_8 vp t16_0_7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_9 t16_0_9 vp t16_0_8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_10 t16_0_10 vp t16_0_9 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_11 t16_0_11 vp t16_0_10 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_12 t16_0_12 vp t16_0_11 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_13 t16_0_13 vp t16_0_12 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt16_0_14 tail16_0 vp t16_0_13 vdd sg13_lv_pmos w=1u l=4u ng=1
Xa16_0 d16_0_3 b16_0 tail16_0 tail16_0 sg13_lv_pmos w=2u l=4u ng=1
Xb16_0 v16_0 v16_0 tail16_0 tail16_0 sg13_lv_pmos w=2u l=4u ng=1
Xm16_0_3 d16_0_3 d16_0_3 d16_0_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo16_0_3 v16_0 d16_0_3 o16_0_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xm16_0_2 d16_0_2 d16_0_2 d16_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo16_0_2 o16_0_2 d16_0_2 o16_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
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
.ic v(v16_0)=0.38854
Vs64_0 b64_0 0 pulse(0.32454 0.45254 20u 0.5u 0.5u 1.5u 4u)
Xt64_0_1 t64_0_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_2 t64_0_2 vp t64_0_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_3 t64_0_3 vp t64_0_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_4 t64_0_4 vp t64_0_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_5 t64_0_5 vp t64_0_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_6 t64_0_6 vp t64_0_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_7 t64_0_7 vp t64_0_6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_8 t64_0_8 vp t64_0_7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_9 t64_0_9 vp t64_0_8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_10 t64_0_10 vp t64_0_9 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_11 t64_0_11 vp t64_0_10 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_12 t64_0_12 vp t64_0_11 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_13 t64_0_13 vp t64_0_12 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_0_14 tail64_0 vp t64_0_13 vdd sg13_lv_pmos w=1u l=4u ng=1
Xa64_0 d64_0_3 b64_0 tail64_0 tail64_0 sg13_lv_pmos w=2u l=4u ng=1
Xb64_0 v64_0 v64_0 tail64_0 tail64_0 sg13_lv_pmos w=2u l=4u ng=1
Xm64_0_3 d64_0_3 d64_0_3 d64_0_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo64_0_3 v64_0 d64_0_3 o64_0_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xm64_0_2 d64_0_2 d64_0_2 d64_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo64_0_2 o64_0_2 d64_0_2 o64_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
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
.ic v(v64_0)=0.38854
Vs128_0 b128_0 0 pulse(0.26054 0.51654 20u 0.5u 0.5u 1.5u 4u)
Xt128_0_1 t128_0_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_2 t128_0_2 vp t128_0_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_3 t128_0_3 vp t128_0_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_4 t128_0_4 vp t128_0_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_5 t128_0_5 vp t128_0_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_6 t128_0_6 vp t128_0_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_7 t128_0_7 vp t128_0_6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_8 t128_0_8 vp t128_0_7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_9 t128_0_9 vp t128_0_8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_10 t128_0_10 vp t128_0_9 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_11 t128_0_11 vp t128_0_10 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_12 t128_0_12 vp t128_0_11 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_13 t128_0_13 vp t128_0_12 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt128_0_14 tail128_0 vp t128_0_13 vdd sg13_lv_pmos w=1u l=4u ng=1
Xa128_0 d128_0_3 b128_0 tail128_0 tail128_0 sg13_lv_pmos w=2u l=4u ng=1
Xb128_0 v128_0 v128_0 tail128_0 tail128_0 sg13_lv_pmos w=2u l=4u ng=1
Xm128_0_3 d128_0_3 d128_0_3 d128_0_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo128_0_3 v128_0 d128_0_3 o128_0_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xm128_0_2 d128_0_2 d128_0_2 d128_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo128_0_2 o128_0_2 d128_0_2 o128_0_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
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
.ic v(v128_0)=0.38854
Vs64_30 b64_30 0 pulse(0.35454 0.48254 20u 0.5u 0.5u 1.5u 4u)
Xt64_30_1 t64_30_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_2 t64_30_2 vp t64_30_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_3 t64_30_3 vp t64_30_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_4 t64_30_4 vp t64_30_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_5 t64_30_5 vp t64_30_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_6 t64_30_6 vp t64_30_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_7 t64_30_7 vp t64_30_6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_8 t64_30_8 vp t64_30_7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_9 t64_30_9 vp t64_30_8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_10 t64_30_10 vp t64_30_9 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_11 t64_30_11 vp t64_30_10 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_12 t64_30_12 vp t64_30_11 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_13 t64_30_13 vp t64_30_12 vdd sg13_lv_pmos w=1u l=4u ng=1
Xt64_30_14 tail64_30 vp t64_30_13 vdd sg13_lv_pmos w=1u l=4u ng=1
Xa64_30 d64_30_3 b64_30 tail64_30 tail64_30 sg13_lv_pmos w=2u l=4u ng=1
Xb64_30 v64_30 v64_30 tail64_30 tail64_30 sg13_lv_pmos w=2u l=4u ng=1
Xm64_30_3 d64_30_3 d64_30_3 d64_30_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo64_30_3 v64_30 d64_30_3 o64_30_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xm64_30_2 d64_30_2 d64_30_2 d64_30_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo64_30_2 o64_30_2 d64_30_2 o64_30_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xm64_30_1 d64_30_1 d64_30_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xo64_30_1 o64_30_1 d64_30_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xc64_30_1 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_2 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_3 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_4 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_5 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_6 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_7 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_8 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_9 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_10 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_11 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_12 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_13 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_14 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_15 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_16 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_17 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_18 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_19 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_20 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_21 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_22 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_23 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_24 v64_30 0 cap_cmim w=5.11u l=5.11u
Xc64_30_25 v64_30 0 cap_cmim w=5.11u l=5.11u
.ic v(v64_30)=0.41854
Vhi hi 0 0.389542
Vlo lo 0 0.387542
Vm1 m1 0 0.388542
Vm2 m2 0 0.388542
Xtp_1 tp_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_2 tp_2 vp tp_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_3 tp_3 vp tp_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_4 tp_4 vp tp_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_5 tp_5 vp tp_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_6 tp_6 vp tp_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_7 tp_7 vp tp_6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_8 tp_8 vp tp_7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_9 tp_9 vp tp_8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_10 tp_10 vp tp_9 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_11 tp_11 vp tp_10 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_12 tp_12 vp tp_11 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_13 tp_13 vp tp_12 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtp_14 tailp vp tp_13 vdd sg13_lv_pmos w=1u l=4u ng=1
Xap dp_3 hi tailp tailp sg13_lv_pmos w=2u l=4u ng=1
Xbp m1 m1 tailp tailp sg13_lv_pmos w=2u l=4u ng=1
Xmp_3 dp_3 dp_3 dp_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xop_3 m1 dp_3 op_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xmp_2 dp_2 dp_2 dp_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xop_2 op_2 dp_2 op_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xmp_1 dp_1 dp_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xop_1 op_1 dp_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xtn_1 tn_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_2 tn_2 vp tn_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_3 tn_3 vp tn_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_4 tn_4 vp tn_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_5 tn_5 vp tn_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_6 tn_6 vp tn_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_7 tn_7 vp tn_6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_8 tn_8 vp tn_7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_9 tn_9 vp tn_8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_10 tn_10 vp tn_9 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_11 tn_11 vp tn_10 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_12 tn_12 vp tn_11 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_13 tn_13 vp tn_12 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtn_14 tailn vp tn_13 vdd sg13_lv_pmos w=1u l=4u ng=1
Xan dn_3 lo tailn tailn sg13_lv_pmos w=2u l=4u ng=1
Xbn m2 m2 tailn tailn sg13_lv_pmos w=2u l=4u ng=1
Xmn_3 dn_3 dn_3 dn_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xon_3 m2 dn_3 on_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xmn_2 dn_2 dn_2 dn_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xon_2 on_2 dn_2 on_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xmn_1 dn_1 dn_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xon_1 on_1 dn_1 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
.option gmin=1e-15
.control
set num_threads=1
op
let itail = @n.xap.nsg13_lv_pmos[ids] + @n.xbp.nsg13_lv_pmos[ids]
echo "itail_a = $&itail"
echo "vtail_v = $&v(tailp)"
echo "vmir_v = $&v(dp_3)"
let gmx = (i(Vm1) - i(Vm2)) / 2e-3
echo "gm_s = $&gmx"
let tau = 1e6 * 25 * 4e-14 / abs(gmx)
echo "tau_us = $&tau"
let ioff = (i(Vm1) + i(Vm2)) / 2 / abs(gmx) * 1000
echo "sys_offset_mv = $&ioff"
tran 20n 740u 0 20n uic
meas tran m16_0 avg v(v16_0) from=580u to=740u
meas tran e16_0 avg v(v16_0) from=420u to=580u
let off = 1000 * (m16_0 - 0.388542)
echo "offset_mv_16_0 = $&off"
let off2 = 1000 * (e16_0 - 0.388542)
echo "early_mv_16_0 = $&off2"
meas tran m64_0 avg v(v64_0) from=580u to=740u
meas tran e64_0 avg v(v64_0) from=420u to=580u
let off = 1000 * (m64_0 - 0.388542)
echo "offset_mv_64_0 = $&off"
let off2 = 1000 * (e64_0 - 0.388542)
echo "early_mv_64_0 = $&off2"
meas tran m128_0 avg v(v128_0) from=580u to=740u
meas tran e128_0 avg v(v128_0) from=420u to=580u
let off = 1000 * (m128_0 - 0.388542)
echo "offset_mv_128_0 = $&off"
let off2 = 1000 * (e128_0 - 0.388542)
echo "early_mv_128_0 = $&off2"
meas tran m64_30 avg v(v64_30) from=580u to=740u
meas tran e64_30 avg v(v64_30) from=420u to=580u
let off = 1000 * (m64_30 - 0.418542)
echo "offset_mv_64_30 = $&off"
let off2 = 1000 * (e64_30 - 0.418542)
echo "early_mv_64_30 = $&off2"
.endc
.end
