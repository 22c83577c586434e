Rfeed2 at tt on vref: nmos 64 elements from 1 units on 3/4 of a nano line, pmos 4 elements from 8 units on 1/5 of a nano line
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

* Ideal: the supply, and the AC test source in series with one string.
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
Xnanodn vnn vnn 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xnanon ppsense vnn 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Vppsense vpp ppsense 0
Xnanodp vpp vpp vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
Vpot vref pot 0
* replicas
Xcpnmos_1_1 cpnmos_1_1 vpp vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_1_2 cpnmos_1_2 vpp cpnmos_1_1 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_1_3 cpnmos_1_3 vpp cpnmos_1_2 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_1_4 inmos vpp cpnmos_1_3 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_2_1 cpnmos_2_1 vpp vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_2_2 cpnmos_2_2 vpp cpnmos_2_1 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_2_3 cpnmos_2_3 vpp cpnmos_2_2 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_2_4 inmos vpp cpnmos_2_3 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_3_1 cpnmos_3_1 vpp vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_3_2 cpnmos_3_2 vpp cpnmos_3_1 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_3_3 cpnmos_3_3 vpp cpnmos_3_2 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Xcpnmos_3_4 inmos vpp cpnmos_3_3 vdd sg13_lv_pmos w=0.5u l=5u ng=1
Vrepnmos inmos gnmos 0
Xrepnmos1 gnmos gnmos pot 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xcppmos_1_1 cppmos_1_1 vnn 0 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xcppmos_1_2 cppmos_1_2 vnn cppmos_1_1 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xcppmos_1_3 cppmos_1_3 vnn cppmos_1_2 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xcppmos_1_4 cppmos_1_4 vnn cppmos_1_3 0 sg13_lv_nmos w=0.5u l=5u ng=1
Xcppmos_1_5 ipmos vnn cppmos_1_4 0 sg13_lv_nmos w=0.5u l=5u ng=1
Vreppmos gpmos ipmos 0
Xreppmos1 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos2 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos3 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos4 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos5 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos6 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos7 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos8 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
* small-signal value, both ends at the potential
Xhnmos1 pot gnmos hnmos_1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos2 hnmos_1 gnmos hnmos_2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos3 hnmos_2 gnmos hnmos_3 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos4 hnmos_3 gnmos hnmos_4 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos5 hnmos_4 gnmos hnmos_5 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos6 hnmos_5 gnmos hnmos_6 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos7 hnmos_6 gnmos hnmos_7 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos8 hnmos_7 gnmos hnmos_8 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos9 hnmos_8 gnmos hnmos_9 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos10 hnmos_9 gnmos hnmos_10 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos11 hnmos_10 gnmos hnmos_11 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos12 hnmos_11 gnmos hnmos_12 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos13 hnmos_12 gnmos hnmos_13 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos14 hnmos_13 gnmos hnmos_14 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos15 hnmos_14 gnmos hnmos_15 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos16 hnmos_15 gnmos hnmos_16 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos17 hnmos_16 gnmos hnmos_17 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos18 hnmos_17 gnmos hnmos_18 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos19 hnmos_18 gnmos hnmos_19 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos20 hnmos_19 gnmos hnmos_20 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos21 hnmos_20 gnmos hnmos_21 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos22 hnmos_21 gnmos hnmos_22 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos23 hnmos_22 gnmos hnmos_23 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos24 hnmos_23 gnmos hnmos_24 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos25 hnmos_24 gnmos hnmos_25 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos26 hnmos_25 gnmos hnmos_26 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos27 hnmos_26 gnmos hnmos_27 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos28 hnmos_27 gnmos hnmos_28 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos29 hnmos_28 gnmos hnmos_29 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos30 hnmos_29 gnmos hnmos_30 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos31 hnmos_30 gnmos hnmos_31 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos32 hnmos_31 gnmos hnmos_32 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos33 hnmos_32 gnmos hnmos_33 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos34 hnmos_33 gnmos hnmos_34 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos35 hnmos_34 gnmos hnmos_35 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos36 hnmos_35 gnmos hnmos_36 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos37 hnmos_36 gnmos hnmos_37 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos38 hnmos_37 gnmos hnmos_38 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos39 hnmos_38 gnmos hnmos_39 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos40 hnmos_39 gnmos hnmos_40 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos41 hnmos_40 gnmos hnmos_41 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos42 hnmos_41 gnmos hnmos_42 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos43 hnmos_42 gnmos hnmos_43 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos44 hnmos_43 gnmos hnmos_44 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos45 hnmos_44 gnmos hnmos_45 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos46 hnmos_45 gnmos hnmos_46 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos47 hnmos_46 gnmos hnmos_47 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos48 hnmos_47 gnmos hnmos_48 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos49 hnmos_48 gnmos hnmos_49 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos50 hnmos_49 gnmos hnmos_50 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos51 hnmos_50 gnmos hnmos_51 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos52 hnmos_51 gnmos hnmos_52 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos53 hnmos_52 gnmos hnmos_53 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos54 hnmos_53 gnmos hnmos_54 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos55 hnmos_54 gnmos hnmos_55 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos56 hnmos_55 gnmos hnmos_56 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos57 hnmos_56 gnmos hnmos_57 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos58 hnmos_57 gnmos hnmos_58 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos59 hnmos_58 gnmos hnmos_59 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos60 hnmos_59 gnmos hnmos_60 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos61 hnmos_60 gnmos hnmos_61 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos62 hnmos_61 gnmos hnmos_62 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos63 hnmos_62 gnmos hnmos_63 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhnmos64 hnmos_63 gnmos hi 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xhpmos1 pot gpmos hpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos2 hpmos_1 gpmos hpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos3 hpmos_2 gpmos hpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos4 hpmos_3 gpmos hi pot sg13_lv_pmos w=0.15u l=10u ng=1
Vtest hi pot dc 0 ac 1
* the node it biases, and the neighbour's gate current at the potential
Xsnmos1 pot gnmos snmos_1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos2 snmos_1 gnmos snmos_2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos3 snmos_2 gnmos snmos_3 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos4 snmos_3 gnmos snmos_4 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos5 snmos_4 gnmos snmos_5 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos6 snmos_5 gnmos snmos_6 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos7 snmos_6 gnmos snmos_7 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos8 snmos_7 gnmos snmos_8 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos9 snmos_8 gnmos snmos_9 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos10 snmos_9 gnmos snmos_10 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos11 snmos_10 gnmos snmos_11 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos12 snmos_11 gnmos snmos_12 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos13 snmos_12 gnmos snmos_13 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos14 snmos_13 gnmos snmos_14 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos15 snmos_14 gnmos snmos_15 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos16 snmos_15 gnmos snmos_16 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos17 snmos_16 gnmos snmos_17 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos18 snmos_17 gnmos snmos_18 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos19 snmos_18 gnmos snmos_19 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos20 snmos_19 gnmos snmos_20 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos21 snmos_20 gnmos snmos_21 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos22 snmos_21 gnmos snmos_22 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos23 snmos_22 gnmos snmos_23 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos24 snmos_23 gnmos snmos_24 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos25 snmos_24 gnmos snmos_25 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos26 snmos_25 gnmos snmos_26 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos27 snmos_26 gnmos snmos_27 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos28 snmos_27 gnmos snmos_28 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos29 snmos_28 gnmos snmos_29 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos30 snmos_29 gnmos snmos_30 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos31 snmos_30 gnmos snmos_31 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos32 snmos_31 gnmos snmos_32 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos33 snmos_32 gnmos snmos_33 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos34 snmos_33 gnmos snmos_34 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos35 snmos_34 gnmos snmos_35 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos36 snmos_35 gnmos snmos_36 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos37 snmos_36 gnmos snmos_37 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos38 snmos_37 gnmos snmos_38 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos39 snmos_38 gnmos snmos_39 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos40 snmos_39 gnmos snmos_40 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos41 snmos_40 gnmos snmos_41 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos42 snmos_41 gnmos snmos_42 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos43 snmos_42 gnmos snmos_43 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos44 snmos_43 gnmos snmos_44 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos45 snmos_44 gnmos snmos_45 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos46 snmos_45 gnmos snmos_46 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos47 snmos_46 gnmos snmos_47 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos48 snmos_47 gnmos snmos_48 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos49 snmos_48 gnmos snmos_49 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos50 snmos_49 gnmos snmos_50 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos51 snmos_50 gnmos snmos_51 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos52 snmos_51 gnmos snmos_52 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos53 snmos_52 gnmos snmos_53 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos54 snmos_53 gnmos snmos_54 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos55 snmos_54 gnmos snmos_55 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos56 snmos_55 gnmos snmos_56 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos57 snmos_56 gnmos snmos_57 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos58 snmos_57 gnmos snmos_58 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos59 snmos_58 gnmos snmos_59 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos60 snmos_59 gnmos snmos_60 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos61 snmos_60 gnmos snmos_61 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos62 snmos_61 gnmos snmos_62 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos63 snmos_62 gnmos snmos_63 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xsnmos64 snmos_63 gnmos node 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xspmos1 pot gpmos spmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos2 spmos_1 gpmos spmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos3 spmos_2 gpmos spmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos4 spmos_3 gpmos node pot sg13_lv_pmos w=0.15u l=10u ng=1
* the same strings with nothing on their node, for their own share of the shift
Xbnmos1 pot gnmos bnmos_1 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos2 bnmos_1 gnmos bnmos_2 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos3 bnmos_2 gnmos bnmos_3 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos4 bnmos_3 gnmos bnmos_4 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos5 bnmos_4 gnmos bnmos_5 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos6 bnmos_5 gnmos bnmos_6 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos7 bnmos_6 gnmos bnmos_7 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos8 bnmos_7 gnmos bnmos_8 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos9 bnmos_8 gnmos bnmos_9 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos10 bnmos_9 gnmos bnmos_10 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos11 bnmos_10 gnmos bnmos_11 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos12 bnmos_11 gnmos bnmos_12 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos13 bnmos_12 gnmos bnmos_13 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos14 bnmos_13 gnmos bnmos_14 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos15 bnmos_14 gnmos bnmos_15 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos16 bnmos_15 gnmos bnmos_16 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos17 bnmos_16 gnmos bnmos_17 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos18 bnmos_17 gnmos bnmos_18 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos19 bnmos_18 gnmos bnmos_19 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos20 bnmos_19 gnmos bnmos_20 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos21 bnmos_20 gnmos bnmos_21 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos22 bnmos_21 gnmos bnmos_22 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos23 bnmos_22 gnmos bnmos_23 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos24 bnmos_23 gnmos bnmos_24 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos25 bnmos_24 gnmos bnmos_25 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos26 bnmos_25 gnmos bnmos_26 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos27 bnmos_26 gnmos bnmos_27 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos28 bnmos_27 gnmos bnmos_28 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos29 bnmos_28 gnmos bnmos_29 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos30 bnmos_29 gnmos bnmos_30 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos31 bnmos_30 gnmos bnmos_31 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos32 bnmos_31 gnmos bnmos_32 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos33 bnmos_32 gnmos bnmos_33 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos34 bnmos_33 gnmos bnmos_34 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos35 bnmos_34 gnmos bnmos_35 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos36 bnmos_35 gnmos bnmos_36 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos37 bnmos_36 gnmos bnmos_37 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos38 bnmos_37 gnmos bnmos_38 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos39 bnmos_38 gnmos bnmos_39 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos40 bnmos_39 gnmos bnmos_40 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos41 bnmos_40 gnmos bnmos_41 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos42 bnmos_41 gnmos bnmos_42 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos43 bnmos_42 gnmos bnmos_43 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos44 bnmos_43 gnmos bnmos_44 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos45 bnmos_44 gnmos bnmos_45 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos46 bnmos_45 gnmos bnmos_46 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos47 bnmos_46 gnmos bnmos_47 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos48 bnmos_47 gnmos bnmos_48 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos49 bnmos_48 gnmos bnmos_49 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos50 bnmos_49 gnmos bnmos_50 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos51 bnmos_50 gnmos bnmos_51 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos52 bnmos_51 gnmos bnmos_52 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos53 bnmos_52 gnmos bnmos_53 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos54 bnmos_53 gnmos bnmos_54 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos55 bnmos_54 gnmos bnmos_55 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos56 bnmos_55 gnmos bnmos_56 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos57 bnmos_56 gnmos bnmos_57 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos58 bnmos_57 gnmos bnmos_58 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos59 bnmos_58 gnmos bnmos_59 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos60 bnmos_59 gnmos bnmos_60 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos61 bnmos_60 gnmos bnmos_61 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos62 bnmos_61 gnmos bnmos_62 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos63 bnmos_62 gnmos bnmos_63 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbnmos64 bnmos_63 gnmos bare 0 sg13_lv_nmos w=0.15u l=10u ng=1
Xbpmos1 pot gpmos bpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos2 bpmos_1 gpmos bpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos3 bpmos_2 gpmos bpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos4 bpmos_3 gpmos bare pot sg13_lv_pmos w=0.15u l=10u ng=1
Xnb_tail_1_1 tailnb vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnb_tail_2_1 tailnb vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnb_tail_3_1 tailnb vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnb nb_drain node tailnb tailnb sg13_lv_pmos w=4u l=0.5u ng=2
Xnb_load nb_drain nb_drain 0 0 sg13_lv_nmos w=0.3u l=10u ng=2
Vgate gate pot dc 0
Xng_tail_1_1 tailng vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xng_tail_2_1 tailng vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xng_tail_3_1 tailng vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xng ng_drain gate tailng tailng sg13_lv_pmos w=4u l=0.5u ng=2
Xng_load ng_drain ng_drain 0 0 sg13_lv_nmos w=0.3u l=10u ng=2
.control
set num_threads=1
option gmin=1e-18
op
let shift = v(node) - v(pot)
echo "shift_v = $&shift"
let own_shift = v(bare) - v(pot)
echo "own_shift_v = $&own_shift"
let gate_current = -i(Vgate)
echo "ig_a = $&gate_current"
echo "potential_v = $&v(pot)"
let nano = i(Vnnsense) + i(Vppsense)
echo "nano_a = $&nano"
let vgs_nmos = v(gnmos) - v(pot)
echo "vgs_nmos_v = $&vgs_nmos"
let irep_nmos = abs(i(Vrepnmos))
echo "irep_nmos_a = $&irep_nmos"
let vgs_pmos = v(pot) - v(gpmos)
echo "vgs_pmos_v = $&vgs_pmos"
let irep_pmos = abs(i(Vreppmos))
echo "irep_pmos_a = $&irep_pmos"
ac lin 1 0.01 0.01
let conductance = -real(i(Vtest))
let resistance = 1 / conductance
echo "r_ohm = $&resistance"
.endc
.end
