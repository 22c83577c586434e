Nanoampere lines at ss_cold: sinks and sources off vnn and vpp against the PMOS unit
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40

* Ideal: the supply and the sense sources at 0.2 V from either rail.
Vdd vdd 0 dc 1.08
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
* nanoampere lines, each with a sense source
Xnanop_1_1 nanop_1_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnanop_1_2 nanop_1_2 vp nanop_1_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnanop_1_3 nanop_1_3 vp nanop_1_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnanop_1_4 nanop_1_4 vp nanop_1_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnanop_1_5 nanop_1_5 vp nanop_1_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnanop_1_6 nanop_1_6 vp nanop_1_5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnanop_1_7 nanop_1_7 vp nanop_1_6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnanop_1_8 nanop_1_8 vp nanop_1_7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnanop_1_9 nnsense vp nanop_1_8 vdd sg13_lv_pmos w=1u l=4u ng=1
Vnnsense nnsense vnn 0
Xnanodn vnn vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xnanon ppsense vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vppsense vpp ppsense 0
Xnanodp vpp vpp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xnanokick vnn hold vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xs_1_10_1_1 s_1_10_1_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_2 s_1_10_1_2 vnn s_1_10_1_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_3 s_1_10_1_3 vnn s_1_10_1_2 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_4 s_1_10_1_4 vnn s_1_10_1_3 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_5 s_1_10_1_5 vnn s_1_10_1_4 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_6 s_1_10_1_6 vnn s_1_10_1_5 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_7 s_1_10_1_7 vnn s_1_10_1_6 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_8 s_1_10_1_8 vnn s_1_10_1_7 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_9 s_1_10_1_9 vnn s_1_10_1_8 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_10_1_10 os_1_10 vnn s_1_10_1_9 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vs_1_10 os_1_10 0 dc 0.2
Xs_1_6_1_1 s_1_6_1_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_6_1_2 s_1_6_1_2 vnn s_1_6_1_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_6_1_3 s_1_6_1_3 vnn s_1_6_1_2 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_6_1_4 s_1_6_1_4 vnn s_1_6_1_3 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_6_1_5 s_1_6_1_5 vnn s_1_6_1_4 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_6_1_6 os_1_6 vnn s_1_6_1_5 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vs_1_6 os_1_6 0 dc 0.2
Xs_1_5_1_1 s_1_5_1_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_5_1_2 s_1_5_1_2 vnn s_1_5_1_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_5_1_3 s_1_5_1_3 vnn s_1_5_1_2 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_5_1_4 s_1_5_1_4 vnn s_1_5_1_3 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_1_5_1_5 os_1_5 vnn s_1_5_1_4 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vs_1_5 os_1_5 0 dc 0.2
Xs_2_1_1_1 os_2_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xs_2_1_2_1 os_2_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vs_2_1 os_2_1 0 dc 0.2
Xp_3_4_1_1 p_3_4_1_1 vpp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_1_2 p_3_4_1_2 vpp p_3_4_1_1 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_1_3 p_3_4_1_3 vpp p_3_4_1_2 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_1_4 op_3_4 vpp p_3_4_1_3 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_2_1 p_3_4_2_1 vpp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_2_2 p_3_4_2_2 vpp p_3_4_2_1 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_2_3 p_3_4_2_3 vpp p_3_4_2_2 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_2_4 op_3_4 vpp p_3_4_2_3 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_3_1 p_3_4_3_1 vpp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_3_2 p_3_4_3_2 vpp p_3_4_3_1 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_3_3 p_3_4_3_3 vpp p_3_4_3_2 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_3_4_3_4 op_3_4 vpp p_3_4_3_3 vdd sg13_lv_pmos w=0.15u l=3u ng=1
Vp_3_4 op_3_4 0 dc 0.88
Xp_2_1_1_1 op_2_1 vpp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1
Xp_2_1_2_1 op_2_1 vpp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1
Vp_2_1 op_2_1 0 dc 0.88
Xp_1_1_1_1 op_1_1 vpp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1
Vp_1_1 op_1_1 0 dc 0.88
.control
set num_threads=1
op
echo "core_a = $&i(Vcore)"
let r_s_1_10 = abs(i(Vs_1_10)) / (i(Vcore) / 2)
echo "s_1_10 = $&r_s_1_10"
let r_s_1_6 = abs(i(Vs_1_6)) / (i(Vcore) / 2)
echo "s_1_6 = $&r_s_1_6"
let r_s_1_5 = abs(i(Vs_1_5)) / (i(Vcore) / 2)
echo "s_1_5 = $&r_s_1_5"
let r_s_2_1 = abs(i(Vs_2_1)) / (i(Vcore) / 2)
echo "s_2_1 = $&r_s_2_1"
let r_p_3_4 = abs(i(Vp_3_4)) / (i(Vcore) / 2)
echo "p_3_4 = $&r_p_3_4"
let r_p_2_1 = abs(i(Vp_2_1)) / (i(Vcore) / 2)
echo "p_2_1 = $&r_p_2_1"
let r_p_1_1 = abs(i(Vp_1_1)) / (i(Vcore) / 2)
echo "p_1_1 = $&r_p_1_1"
.endc
.end
