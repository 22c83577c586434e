Bias distribution probe at tt: small and series copies of the unit current on vp and vn
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* Ideal: the supply alone.
Vdd vdd 0 dc 1.2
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
Xstartvp 0 hold vp vdd sg13_lv_pmos w=1u l=1u ng=1
Xrelease hold vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xhold hold 0 cap_cmim w=5.11u l=5.11u
* replicas
Xpref vref vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnref1 vref vref nref_1 0 sg13_lv_nmos w=0.25u l=20u ng=1
Xnref2 nref_1 vref 0 0 sg13_lv_nmos w=0.25u l=20u ng=1
Xpbd vbd vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpdiode1 0 0 vbd vbd sg13_lv_pmos w=0.15u l=20u ng=1
* NMOS sinks from vdd through a sense source, PMOS sources into 0
Vn_unit vdd n_unit_0 dc 0
Xn_unit0 n_unit_0 vn 0 0 sg13_lv_nmos w=4u l=4u ng=1
Vn_small vdd n_small_0 dc 0
Xn_small0 n_small_0 vn 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Vn_small3 vdd n_small3_0 dc 0
Xn_small30 n_small3_0 vn n_small3_1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xn_small31 n_small3_1 vn n_small3_2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xn_small32 n_small3_2 vn 0 0 sg13_lv_nmos w=0.15u l=10u ng=1
Vn_unit9 vdd n_unit9_0 dc 0
Xn_unit90 n_unit9_0 vn n_unit9_1 0 sg13_lv_nmos w=4u l=4u ng=1
Xn_unit91 n_unit9_1 vn n_unit9_2 0 sg13_lv_nmos w=4u l=4u ng=1
Xn_unit92 n_unit9_2 vn n_unit9_3 0 sg13_lv_nmos w=4u l=4u ng=1
Xn_unit93 n_unit9_3 vn n_unit9_4 0 sg13_lv_nmos w=4u l=4u ng=1
Xn_unit94 n_unit9_4 vn n_unit9_5 0 sg13_lv_nmos w=4u l=4u ng=1
Xn_unit95 n_unit9_5 vn n_unit9_6 0 sg13_lv_nmos w=4u l=4u ng=1
Xn_unit96 n_unit9_6 vn n_unit9_7 0 sg13_lv_nmos w=4u l=4u ng=1
Xn_unit97 n_unit9_7 vn n_unit9_8 0 sg13_lv_nmos w=4u l=4u ng=1
Xn_unit98 n_unit9_8 vn 0 0 sg13_lv_nmos w=4u l=4u ng=1
Vp_unit p_unit_1 0 dc 0.4
Xp_unit0 p_unit_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Vp_small p_small_1 0 dc 0.4
Xp_small0 p_small_1 vp vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Vp_small3 p_small3_3 0 dc 0.4
Xp_small30 p_small3_1 vp vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xp_small31 p_small3_2 vp p_small3_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xp_small32 p_small3_3 vp p_small3_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
Vp_unit9 p_unit9_9 0 dc 0.4
Xp_unit90 p_unit9_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_unit91 p_unit9_2 vp p_unit9_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_unit92 p_unit9_3 vp p_unit9_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_unit93 p_unit9_4 vp p_unit9_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_unit94 p_unit9_5 vp p_unit9_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_unit95 p_unit9_6 vp p_unit9_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_unit96 p_unit9_7 vp p_unit9_6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_unit97 p_unit9_8 vp p_unit9_7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xp_unit98 p_unit9_9 vp p_unit9_8 vdd sg13_lv_pmos w=1u l=4u ng=1
.control
set num_threads=1
op
echo "core_a = $&i(Vcore)"
let r_n_unit = abs(i(Vn_unit)) / i(Vcore)
echo "n_unit = $&r_n_unit"
let r_n_small = abs(i(Vn_small)) / i(Vcore)
echo "n_small = $&r_n_small"
let r_n_small3 = abs(i(Vn_small3)) / i(Vcore)
echo "n_small3 = $&r_n_small3"
let r_n_unit9 = abs(i(Vn_unit9)) / i(Vcore)
echo "n_unit9 = $&r_n_unit9"
let r_p_unit = abs(i(Vp_unit)) / i(Vcore)
echo "p_unit = $&r_p_unit"
let r_p_small = abs(i(Vp_small)) / i(Vcore)
echo "p_small = $&r_p_small"
let r_p_small3 = abs(i(Vp_small3)) / i(Vcore)
echo "p_small3 = $&r_p_small3"
let r_p_unit9 = abs(i(Vp_unit9)) / i(Vcore)
echo "p_unit9 = $&r_p_unit9"
.endc
.end
