Front end at ff_hot: power-up from a 1 us ramp of vdd with rf silent
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85

* Ideal: the supply ramp and the silent rf input.
Vdd vdd 0 dc 1.32 pwl(0 0 1e-06 1.32)
Vrf rf 0 dc 0
.subckt fe_bias vdd vp vn vref vbd vnn vpp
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
.ends fe_bias

.subckt fe_detector gate vdet vp vdd
Xfeed_1_1 diode vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xdiode_1 diode diode diode_mid 0 sg13_lv_nmos w=2.5u l=5u ng=1
Xdiode_2 diode_mid diode 0 0 sg13_lv_nmos w=2.5u l=5u ng=1
Xsink1_1 vdet diode sink1_mid 0 sg13_lv_nmos w=2.5u l=5u ng=1
Xsink1_2 sink1_mid diode 0 0 sg13_lv_nmos w=2.5u l=5u ng=1
Xsink2_1 vdet diode sink2_mid 0 sg13_lv_nmos w=2.5u l=5u ng=1
Xsink2_2 sink2_mid diode 0 0 sg13_lv_nmos w=2.5u l=5u ng=1
Xsink3_1 vdet diode sink3_mid 0 sg13_lv_nmos w=2.5u l=5u ng=1
Xsink3_2 sink3_mid diode 0 0 sg13_lv_nmos w=2.5u l=5u ng=1
Xdet vdd gate vdet 0 sg13_lv_nmos w=10u l=0.5u ng=1
.ends fe_detector

.subckt fe_ota1 pos inn out vp vdd
Xtail_1_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_2_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_3_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_4_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_5_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_6_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_7_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_8_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_9_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_10_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_11_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_12_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_13_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_14_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_15_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_16_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_17_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xa mir pos tail tail sg13_lv_pmos w=20u l=0.5u ng=4
Xb out inn tail tail sg13_lv_pmos w=20u l=0.5u ng=4
Xm mir mir 0 0 sg13_lv_nmos w=1.8u l=10u ng=2
Xo out mir 0 0 sg13_lv_nmos w=1.8u l=10u ng=2
.ends fe_ota1

.subckt fe_ota2 pos inn out vp vdd
Xtail_1_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_2_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_3_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_4_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_5_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_6_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_7_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_8_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_9_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_10_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_11_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_12_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_13_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_14_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtail_15_1 tail vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xa mir pos tail tail sg13_lv_pmos w=4u l=0.5u ng=2
Xb out inn tail tail sg13_lv_pmos w=4u l=0.5u ng=2
Xm mir mir 0 0 sg13_lv_nmos w=0.5u l=10u ng=2
Xo out mir 0 0 sg13_lv_nmos w=0.5u l=10u ng=2
.ends fe_ota2

.subckt fe_rg a b pot vnn vpp vdd
Xcppmos_1_1 cppmos_1_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_2 cppmos_1_2 vnn cppmos_1_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_3 cppmos_1_3 vnn cppmos_1_2 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_4 cppmos_1_4 vnn cppmos_1_3 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_5 cppmos_1_5 vnn cppmos_1_4 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_6 cppmos_1_6 vnn cppmos_1_5 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_7 cppmos_1_7 vnn cppmos_1_6 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_8 cppmos_1_8 vnn cppmos_1_7 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_9 cppmos_1_9 vnn cppmos_1_8 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_10 ipmos vnn cppmos_1_9 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vreppmos gpmos ipmos 0
Xreppmos1 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos2 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos3 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos4 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos1 a gpmos rpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos2 rpmos_1 gpmos rpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos3 rpmos_2 gpmos rpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos4 rpmos_3 gpmos b pot sg13_lv_pmos w=0.15u l=10u ng=1
.ends fe_rg

.subckt fe_rf1 a b pot vnn vpp vdd
Xcppmos_1_1 cppmos_1_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_2 cppmos_1_2 vnn cppmos_1_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_3 cppmos_1_3 vnn cppmos_1_2 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_4 cppmos_1_4 vnn cppmos_1_3 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_5 cppmos_1_5 vnn cppmos_1_4 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_6 ipmos vnn cppmos_1_5 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vreppmos gpmos ipmos 0
Xreppmos1 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos2 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos3 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos4 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos5 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos6 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos7 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos8 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos1 a gpmos rpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos2 rpmos_1 gpmos rpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos3 rpmos_2 gpmos rpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos4 rpmos_3 gpmos rpmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos5 rpmos_4 gpmos rpmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos6 rpmos_5 gpmos rpmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos7 rpmos_6 gpmos rpmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos8 rpmos_7 gpmos rpmos_8 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos9 rpmos_8 gpmos rpmos_9 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos10 rpmos_9 gpmos rpmos_10 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos11 rpmos_10 gpmos rpmos_11 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos12 rpmos_11 gpmos b pot sg13_lv_pmos w=0.15u l=10u ng=1
.ends fe_rf1

.subckt fe_rf2 a b pot vnn vpp vdd
Xcppmos_1_1 cppmos_1_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_2 cppmos_1_2 vnn cppmos_1_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_3 cppmos_1_3 vnn cppmos_1_2 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_4 cppmos_1_4 vnn cppmos_1_3 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_5 cppmos_1_5 vnn cppmos_1_4 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_6 cppmos_1_6 vnn cppmos_1_5 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_7 cppmos_1_7 vnn cppmos_1_6 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_8 cppmos_1_8 vnn cppmos_1_7 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_9 cppmos_1_9 vnn cppmos_1_8 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_10 ipmos vnn cppmos_1_9 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vreppmos gpmos ipmos 0
Xreppmos1 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos2 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos3 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos4 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos5 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos6 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos7 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos8 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos1 a gpmos rpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos2 rpmos_1 gpmos rpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos3 rpmos_2 gpmos rpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos4 rpmos_3 gpmos rpmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos5 rpmos_4 gpmos rpmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos6 rpmos_5 gpmos rpmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos7 rpmos_6 gpmos rpmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos8 rpmos_7 gpmos rpmos_8 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos9 rpmos_8 gpmos rpmos_9 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos10 rpmos_9 gpmos rpmos_10 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos11 rpmos_10 gpmos rpmos_11 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos12 rpmos_11 gpmos rpmos_12 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos13 rpmos_12 gpmos rpmos_13 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos14 rpmos_13 gpmos rpmos_14 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos15 rpmos_14 gpmos rpmos_15 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos16 rpmos_15 gpmos rpmos_16 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos17 rpmos_16 gpmos rpmos_17 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos18 rpmos_17 gpmos rpmos_18 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos19 rpmos_18 gpmos rpmos_19 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos20 rpmos_19 gpmos rpmos_20 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos21 rpmos_20 gpmos rpmos_21 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos22 rpmos_21 gpmos rpmos_22 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos23 rpmos_22 gpmos rpmos_23 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos24 rpmos_23 gpmos rpmos_24 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos25 rpmos_24 gpmos rpmos_25 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos26 rpmos_25 gpmos rpmos_26 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos27 rpmos_26 gpmos rpmos_27 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos28 rpmos_27 gpmos rpmos_28 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos29 rpmos_28 gpmos rpmos_29 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos30 rpmos_29 gpmos b pot sg13_lv_pmos w=0.15u l=10u ng=1
.ends fe_rf2

.subckt fe_rfeed a b pot vnn vpp vdd
Xcppmos_1_1 cppmos_1_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_2 cppmos_1_2 vnn cppmos_1_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_3 cppmos_1_3 vnn cppmos_1_2 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_4 cppmos_1_4 vnn cppmos_1_3 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xcppmos_1_5 ipmos vnn cppmos_1_4 0 sg13_lv_nmos w=0.15u l=3u ng=1
Vreppmos gpmos ipmos 0
Xreppmos1 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos2 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos3 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos4 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos5 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos6 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos7 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos8 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos1 a gpmos rpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos2 rpmos_1 gpmos rpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos3 rpmos_2 gpmos rpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xrpmos4 rpmos_3 gpmos b pot sg13_lv_pmos w=0.15u l=10u ng=1
.ends fe_rfeed


.subckt slicer inp inn dout vbp vbn vdd vss
Xpair_a1 diode inp tail tail sg13_lv_pmos w=1u l=2u ng=1
Xpair_a2 diode inp tail tail sg13_lv_pmos w=1u l=2u ng=1
Xpair_a3 diode inp tail tail sg13_lv_pmos w=1u l=2u ng=1
Xpair_a4 diode inp tail tail sg13_lv_pmos w=1u l=2u ng=1
Xpair_b1 stage1 inn tail tail sg13_lv_pmos w=1u l=2u ng=1
Xpair_b2 stage1 inn tail tail sg13_lv_pmos w=1u l=2u ng=1
Xpair_b3 stage1 inn tail tail sg13_lv_pmos w=1u l=2u ng=1
Xpair_b4 stage1 inn tail tail sg13_lv_pmos w=1u l=2u ng=1
Xtail1 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail2 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail3 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail4 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail5 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail6 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail7 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail8 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail9 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail10 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail11 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail12 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail13 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail14 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail15 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail16 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail17 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xtail18 tail vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xmirror_ref1 diode diode vss vss sg13_lv_nmos w=0.5u l=10u ng=1
Xmirror_out1 stage1 diode vss vss sg13_lv_nmos w=0.5u l=10u ng=1
Xstarve1_p1 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve1_p2 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve1_p3 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve1_p4 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve1_p5 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve1_p6 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xswitch1_p1 stage2 stage1 p1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Xswitch1_n1 stage2 stage1 n1 vss sg13_lv_nmos w=0.15u l=2u ng=1
Xstarve1_n1 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n2 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n3 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n4 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n5 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n6 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n7 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n8 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n9 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n10 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n11 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve1_n12 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_p1 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p2 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p3 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p4 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p5 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p6 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p7 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p8 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p9 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p10 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p11 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p12 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p13 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p14 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p15 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p16 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p17 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p18 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p19 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p20 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p21 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p22 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p23 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xstarve2_p24 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xswitch2_p1 dout stage2 p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xswitch2_n1 dout stage2 n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xstarve2_n1 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n2 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n3 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n4 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n5 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n6 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n7 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n8 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n9 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n10 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n11 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n12 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n13 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n14 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n15 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n16 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n17 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n18 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n19 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n20 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n21 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n22 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n23 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n24 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n25 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n26 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n27 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n28 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n29 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n30 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n31 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n32 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n33 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n34 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n35 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n36 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n37 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n38 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n39 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n40 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n41 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n42 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n43 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n44 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n45 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n46 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n47 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xstarve2_n48 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XCbp vdd vbp cap_cmim w=14u l=14u
XCbn vbn vss cap_cmim w=14u l=14u
.ends slicer

.subckt slicer_bias vbp vbn vdd vss
Xbias_p1 vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xbias_n1 vbn vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
.ends slicer_bias

.subckt fe_slicer_bias vbp vbn vp vnn vdd
Xsink_1_1 sink_1_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xsink_1_2 vbp vnn sink_1_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xsink_2_1 sink_2_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xsink_2_2 vbp vnn sink_2_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xsink_3_1 sink_3_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xsink_3_2 vbp vnn sink_3_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xsink_4_1 sink_4_1 vnn 0 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xsink_4_2 vbp vnn sink_4_1 0 sg13_lv_nmos w=0.15u l=3u ng=1
Xsource_1_1 source_1_1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xsource_1_2 source_1_2 vp source_1_1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xsource_1_3 source_1_3 vp source_1_2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xsource_1_4 source_1_4 vp source_1_3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xsource_1_5 vbn vp source_1_4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xdiodes vbp vbn vdd 0 slicer_bias
.ends fe_slicer_bias

Xbias vdd vp vn vref vbd vnn vpp fe_bias
* detector and its gate bias
Xdet gate vdet vp vdd fe_detector
Xrg vbd gate vbd vnn vpp vdd fe_rg
Xcc_1 gate rf cap_cmim w=19u l=19u
* vref feed of both stages
Xfeed vref pos vref vnn vpp vdd fe_rfeed
Xcfeed_1 pos 0 cap_cmim w=21.5u l=21.5u
* stage 1
Xcin1_1 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_2 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_3 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_4 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_5 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_6 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_7 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_8 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_9 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_10 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcin1_11 vdet inn1 cap_cmim w=5.11u l=5.11u
Xcf1_1 bb1 inn1 cap_cmim w=5.11u l=5.11u
Xrf1 inn1 bb1 vref vnn vpp vdd fe_rf1
Xota1 pos inn1 bb1 vp vdd fe_ota1
* stage 2
Xcin2_1 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_2 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_3 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_4 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_5 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_6 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_7 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_8 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_9 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_10 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_11 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_12 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_13 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_14 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_15 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_16 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_17 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_18 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcin2_19 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xcf2_1 bb2 inn2 cap_cmim w=1.8u l=1.8u
Xrf2 inn2 bb2 vref vnn vpp vdd fe_rf2
Xota2 pos inn2 bb2 vp vdd fe_ota2
* slicer
Xslicebias vbp vbn vp vnn vdd fe_slicer_bias
Xslicer bb2 vth dout vbp vbn vdd 0 slicer
* Rth with Cth
Xtht1 tht1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xtht2 tht2 vp tht1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtht3 tht3 vp tht2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtht4 tht4 vp tht3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtht5 tht5 vp tht4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtht6 tht6 vp tht5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtht7 tht7 vp tht6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtht8 tht8 vp tht7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xtht9 thtail vp tht8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xthin1 thin_1 bb2 thtail vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xthin2 thd2 bb2 thin_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xthfb1 thfb_1 vth thtail vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xthfb2 vth vth thfb_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xthm2_1 thm2__1 thd2 thd1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xthm2_2 thm2__2 thd2 thm2__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xthm2_3 thd2 thd2 thm2__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xtho2_1 tho2__1 thd2 tho1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xtho2_2 tho2__2 thd2 tho2__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xtho2_3 vth thd2 tho2__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xthm1_1 thm1__1 thd1 0 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xthm1_2 thm1__2 thd1 thm1__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xthm1_3 thd1 thd1 thm1__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xtho1_1 tho1__1 thd1 0 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xtho1_2 tho1__2 thd1 tho1__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xtho1_3 tho1 thd1 tho1__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xcth_1 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_2 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_3 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_4 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_5 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_6 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_7 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_8 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_9 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_10 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_11 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_12 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_13 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_14 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_15 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_16 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_17 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_18 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_19 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_20 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_21 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_22 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_23 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_24 vth 0 cap_cmim w=5.11u l=5.11u
Xcth_25 vth 0 cap_cmim w=5.11u l=5.11u
* power-up timer
* timer stage 1
Xsource1 ramp1 vp vdd vdd sg13_lv_pmos w=0.3u l=3.6u ng=1
Xramp1_1 ramp1 0 cap_cmim w=5.11u l=5.11u
Xramp1_2 ramp1 0 cap_cmim w=5.11u l=5.11u
Xschmitt1p1 schmitt1pm ramp1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt1p2 hold1 ramp1 schmitt1pm vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt1p3 0 hold1 schmitt1pm vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xschmitt1starven schmitt1bottom vn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Xschmitt1n1 schmitt1nm ramp1 schmitt1bottom 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt1n2 hold1 ramp1 schmitt1nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt1n3 vdd hold1 schmitt1n3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt1n3b schmitt1n3mid hold1 schmitt1nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter1p release1 hold1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xinverter1n release1 hold1 inverter1mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter1nb inverter1mid hold1 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
* timer stage 2
Xsource2 ramp2 vp vdd vdd sg13_lv_pmos w=0.3u l=3.6u ng=1
Xreset2 ramp2 hold1 resetmid2 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xresetb2 resetmid2 hold1 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xramp2_1 ramp2 0 cap_cmim w=5.11u l=5.11u
Xschmitt2p1 schmitt2pm ramp2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt2p2 hold2 ramp2 schmitt2pm vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt2p3 0 hold2 schmitt2pm vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xschmitt2starven schmitt2bottom vn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Xschmitt2n1 schmitt2nm ramp2 schmitt2bottom 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt2n2 hold2 ramp2 schmitt2nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt2n3 vdd hold2 schmitt2n3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt2n3b schmitt2n3mid hold2 schmitt2nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter2p release2 hold2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xinverter2n release2 hold2 inverter2mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter2nb inverter2mid hold2 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
* timer stage 3
Xsource3 ramp3 vp vdd vdd sg13_lv_pmos w=0.3u l=3.6u ng=1
Xreset3 ramp3 hold2 resetmid3 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xresetb3 resetmid3 hold2 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xramp3_1 ramp3 0 cap_cmim w=5.11u l=5.11u
Xschmitt3p1 schmitt3pm ramp3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt3p2 hold3 ramp3 schmitt3pm vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt3p3 0 hold3 schmitt3pm vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xschmitt3starven schmitt3bottom vn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Xschmitt3n1 schmitt3nm ramp3 schmitt3bottom 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt3n2 hold3 ramp3 schmitt3nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt3n3 vdd hold3 schmitt3n3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt3n3b schmitt3n3mid hold3 schmitt3nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter3p release3 hold3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xinverter3n release3 hold3 inverter3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter3nb inverter3mid hold3 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
* timer stage 4
Xsource4 ramp4 vp vdd vdd sg13_lv_pmos w=0.3u l=3.6u ng=1
Xreset4 ramp4 hold3 resetmid4 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xresetb4 resetmid4 hold3 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xramp4_1 ramp4 0 cap_cmim w=5.11u l=5.11u
Xschmitt4p1 schmitt4pm ramp4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt4p2 hold4 ramp4 schmitt4pm vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt4p3 0 hold4 schmitt4pm vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xschmitt4starven schmitt4bottom vn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Xschmitt4n1 schmitt4nm ramp4 schmitt4bottom 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt4n2 hold4 ramp4 schmitt4nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt4n3 vdd hold4 schmitt4n3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt4n3b schmitt4n3mid hold4 schmitt4nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter4p release4 hold4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xinverter4n release4 hold4 inverter4mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter4nb inverter4mid hold4 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
* settle buffers
Xlateap lateamid hold1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xlateapb latebar hold1 lateamid vdd sg13_lv_pmos w=0.15u l=1u ng=1
Xlatean latebar hold1 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1
Xlatebp bufferenable latebar vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xlatebn bufferenable latebar latebmid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xlatebnb latebmid latebar 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xbufrefsample vref hold1 bufrefin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbufrefpark bufrefin bufferenable vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Xbufrefenablep bufrefoff bufferenable vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xbufrefenablen bufrefoff bufferenable bufrefenablemid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xbufrefenablenb bufrefenablemid bufferenable 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xbufreftail1 bufreffeed vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail2 bufreffeed vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail3 bufreffeed vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail4 bufreffeed vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail5 bufreffeed vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail6 bufreffeed vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Xbufrefswitch bufrefcommon bufrefoff bufreffeed vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xbufrefa bufrefmirror bufrefin bufrefcommon bufrefcommon sg13_lv_pmos w=2u l=4u ng=1
Xbufrefb vrefbuffered vrefbuffered bufrefcommon bufrefcommon sg13_lv_pmos w=2u l=4u ng=1
Xbufrefm bufrefmirror bufrefmirror 0 0 sg13_lv_nmos w=1u l=8u ng=1
Xbufrefo vrefbuffered bufrefmirror 0 0 sg13_lv_nmos w=1u l=8u ng=1
Xbufbdsample vbd hold1 bufbdin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbufbdsamplep vbd release1 bufbdin vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Xbufbdpark bufbdin latebar 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbufbdtail1 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail2 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail3 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail4 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail5 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail6 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdswitch bufbdcommon bufferenable bufbdfeed 0 sg13_lv_nmos w=0.3u l=4u ng=1
Xbufbda bufbdmirror bufbdin bufbdcommon 0 sg13_lv_nmos w=4u l=4u ng=1
Xbufbdb vbdbuffered vbdbuffered bufbdcommon 0 sg13_lv_nmos w=4u l=4u ng=1
Xbufbdm bufbdmirror bufbdmirror vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xbufbdo vbdbuffered bufbdmirror vdd vdd sg13_lv_pmos w=1u l=4u ng=1
* bypasses
Xswrgn vbdbuffered hold1 gate 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswrgp vbdbuffered release1 gate vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Xswfeedn vrefbuffered hold1 pos 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswrf1n inn1 hold2 bb1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswrf2n inn2 hold3 bb2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswrthn bb2 hold4 vth 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
.control
set num_threads=1
option gmin=1e-18 reltol=1e-4
tran 1e-08 0.00027 0 5e-08 uic
meas tran t90 when v(vdd)=1.188 rise=1
echo "t90_s = $&t90"
meas tran rise1 when v(release1)=0.66 rise=1 from=$&t90
let release1_us = (rise1 - t90) * 1e6
echo "release1_us = $&release1_us"
let at_before1 = rise1 - 1e-07
let at_after1 = rise1 + 2e-06
meas tran bb1_b1 find v(bb1) at=$&at_before1
meas tran bb1_a1 find v(bb1) at=$&at_after1
let bb1_step1 = 1000 * (bb1_a1 - bb1_b1)
echo "bb1_step1_mv = $&bb1_step1"
meas tran bb2_b1 find v(bb2) at=$&at_before1
meas tran bb2_a1 find v(bb2) at=$&at_after1
let bb2_step1 = 1000 * (bb2_a1 - bb2_b1)
echo "bb2_step1_mv = $&bb2_step1"
meas tran rise2 when v(release2)=0.66 rise=1 from=$&t90
let release2_us = (rise2 - t90) * 1e6
echo "release2_us = $&release2_us"
let at_before2 = rise2 - 1e-07
let at_after2 = rise2 + 2e-06
meas tran bb1_b2 find v(bb1) at=$&at_before2
meas tran bb1_a2 find v(bb1) at=$&at_after2
let bb1_step2 = 1000 * (bb1_a2 - bb1_b2)
echo "bb1_step2_mv = $&bb1_step2"
meas tran bb2_b2 find v(bb2) at=$&at_before2
meas tran bb2_a2 find v(bb2) at=$&at_after2
let bb2_step2 = 1000 * (bb2_a2 - bb2_b2)
echo "bb2_step2_mv = $&bb2_step2"
meas tran rise3 when v(release3)=0.66 rise=1 from=$&t90
let release3_us = (rise3 - t90) * 1e6
echo "release3_us = $&release3_us"
let at_before3 = rise3 - 1e-07
let at_after3 = rise3 + 2e-06
meas tran bb1_b3 find v(bb1) at=$&at_before3
meas tran bb1_a3 find v(bb1) at=$&at_after3
let bb1_step3 = 1000 * (bb1_a3 - bb1_b3)
echo "bb1_step3_mv = $&bb1_step3"
meas tran bb2_b3 find v(bb2) at=$&at_before3
meas tran bb2_a3 find v(bb2) at=$&at_after3
let bb2_step3 = 1000 * (bb2_a3 - bb2_b3)
echo "bb2_step3_mv = $&bb2_step3"
meas tran rise4 when v(release4)=0.66 rise=1 from=$&t90
let release4_us = (rise4 - t90) * 1e6
echo "release4_us = $&release4_us"
let at_before4 = rise4 - 1e-07
let at_after4 = rise4 + 2e-06
meas tran bb1_b4 find v(bb1) at=$&at_before4
meas tran bb1_a4 find v(bb1) at=$&at_after4
let bb1_step4 = 1000 * (bb1_a4 - bb1_b4)
echo "bb1_step4_mv = $&bb1_step4"
meas tran bb2_b4 find v(bb2) at=$&at_before4
meas tran bb2_a4 find v(bb2) at=$&at_after4
let bb2_step4 = 1000 * (bb2_a4 - bb2_b4)
echo "bb2_step4_mv = $&bb2_step4"
let drift_end = rise4 + 0.00023
let apart = v(bb2) - v(vth)
meas tran drift_high max apart from=$&rise4 to=$&drift_end
meas tran drift_low min apart from=$&rise4 to=$&drift_end
meas tran drift_final find apart at=$&drift_end
let drift_high_mv = 1000 * drift_high
let drift_low_mv = 1000 * drift_low
let drift_final_mv = 1000 * drift_final
echo "drift_high_mv = $&drift_high_mv"
echo "drift_low_mv = $&drift_low_mv"
echo "drift_final_mv = $&drift_final_mv"
let slope_from = drift_end - 2e-05
meas tran end_gate find v(gate) at=$&drift_end
echo "gate_end_v = $&end_gate"
meas tran end_vdet find v(vdet) at=$&drift_end
echo "vdet_end_v = $&end_vdet"
meas tran end_pos find v(pos) at=$&drift_end
echo "pos_end_v = $&end_pos"
meas tran end_inn1 find v(inn1) at=$&drift_end
echo "inn1_end_v = $&end_inn1"
meas tran end_bb1 find v(bb1) at=$&drift_end
echo "bb1_end_v = $&end_bb1"
meas tran end_inn2 find v(inn2) at=$&drift_end
echo "inn2_end_v = $&end_inn2"
meas tran end_bb2 find v(bb2) at=$&drift_end
echo "bb2_end_v = $&end_bb2"
meas tran end_vth find v(vth) at=$&drift_end
echo "vth_end_v = $&end_vth"
meas tran end_vref find v(vref) at=$&drift_end
echo "vref_end_v = $&end_vref"
meas tran end_vbd find v(vbd) at=$&drift_end
echo "vbd_end_v = $&end_vbd"
meas tran early_inn1 find v(inn1) at=$&slope_from
let slope_inn1 = (end_inn1 - early_inn1) / 2e-05
echo "inn1_slope_v_per_s = $&slope_inn1"
meas tran early_vdet find v(vdet) at=$&slope_from
let slope_vdet = (end_vdet - early_vdet) / 2e-05
echo "vdet_slope_v_per_s = $&slope_vdet"
let supply_from = drift_end - 2e-05
meas tran supply avg i(Vdd) from=$&supply_from to=$&drift_end
let idd_a = -supply
echo "idd_a = $&idd_a"
.endc
.end
