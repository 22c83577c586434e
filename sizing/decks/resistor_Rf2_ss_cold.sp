Rf2 at ss_cold on vref: pmos 30 elements from 8 units on 1/10 of a nano line
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40

* Ideal: the supply, and the AC test source in series with one string.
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
Vpot vref pot 0
* replicas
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
* small-signal value, both ends at the potential
Xhpmos1 pot gpmos hpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos2 hpmos_1 gpmos hpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos3 hpmos_2 gpmos hpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos4 hpmos_3 gpmos hpmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos5 hpmos_4 gpmos hpmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos6 hpmos_5 gpmos hpmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos7 hpmos_6 gpmos hpmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos8 hpmos_7 gpmos hpmos_8 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos9 hpmos_8 gpmos hpmos_9 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos10 hpmos_9 gpmos hpmos_10 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos11 hpmos_10 gpmos hpmos_11 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos12 hpmos_11 gpmos hpmos_12 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos13 hpmos_12 gpmos hpmos_13 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos14 hpmos_13 gpmos hpmos_14 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos15 hpmos_14 gpmos hpmos_15 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos16 hpmos_15 gpmos hpmos_16 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos17 hpmos_16 gpmos hpmos_17 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos18 hpmos_17 gpmos hpmos_18 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos19 hpmos_18 gpmos hpmos_19 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos20 hpmos_19 gpmos hpmos_20 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos21 hpmos_20 gpmos hpmos_21 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos22 hpmos_21 gpmos hpmos_22 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos23 hpmos_22 gpmos hpmos_23 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos24 hpmos_23 gpmos hpmos_24 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos25 hpmos_24 gpmos hpmos_25 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos26 hpmos_25 gpmos hpmos_26 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos27 hpmos_26 gpmos hpmos_27 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos28 hpmos_27 gpmos hpmos_28 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos29 hpmos_28 gpmos hpmos_29 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos30 hpmos_29 gpmos hi pot sg13_lv_pmos w=0.15u l=10u ng=1
Vtest hi pot dc 0 ac 1
* the node it biases
Xspmos1 pot gpmos spmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos2 spmos_1 gpmos spmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos3 spmos_2 gpmos spmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos4 spmos_3 gpmos spmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos5 spmos_4 gpmos spmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos6 spmos_5 gpmos spmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos7 spmos_6 gpmos spmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos8 spmos_7 gpmos spmos_8 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos9 spmos_8 gpmos spmos_9 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos10 spmos_9 gpmos spmos_10 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos11 spmos_10 gpmos spmos_11 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos12 spmos_11 gpmos spmos_12 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos13 spmos_12 gpmos spmos_13 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos14 spmos_13 gpmos spmos_14 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos15 spmos_14 gpmos spmos_15 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos16 spmos_15 gpmos spmos_16 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos17 spmos_16 gpmos spmos_17 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos18 spmos_17 gpmos spmos_18 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos19 spmos_18 gpmos spmos_19 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos20 spmos_19 gpmos spmos_20 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos21 spmos_20 gpmos spmos_21 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos22 spmos_21 gpmos spmos_22 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos23 spmos_22 gpmos spmos_23 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos24 spmos_23 gpmos spmos_24 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos25 spmos_24 gpmos spmos_25 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos26 spmos_25 gpmos spmos_26 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos27 spmos_26 gpmos spmos_27 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos28 spmos_27 gpmos spmos_28 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos29 spmos_28 gpmos spmos_29 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos30 spmos_29 gpmos node pot sg13_lv_pmos w=0.15u l=10u ng=1
Xnbm2p_tail_1_1 tailnbm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm2p_tail_2_1 tailnbm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm2p_tail_3_1 tailnbm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm2p_tail_4_1 tailnbm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm2p_tail_5_1 tailnbm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm2p_tail_6_1 tailnbm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm2p_tail_7_1 tailnbm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm2p nbm2p_drain node tailnbm2p tailnbm2p sg13_lv_pmos w=4u l=0.5u ng=2
Xnbm2p_load nbm2p_drain nbm2p_drain 0 0 sg13_lv_nmos w=0.5u l=10u ng=2
* the same strings with nothing on their node, for their own share of the shift
Xbpmos1 pot gpmos bpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos2 bpmos_1 gpmos bpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos3 bpmos_2 gpmos bpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos4 bpmos_3 gpmos bpmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos5 bpmos_4 gpmos bpmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos6 bpmos_5 gpmos bpmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos7 bpmos_6 gpmos bpmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos8 bpmos_7 gpmos bpmos_8 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos9 bpmos_8 gpmos bpmos_9 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos10 bpmos_9 gpmos bpmos_10 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos11 bpmos_10 gpmos bpmos_11 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos12 bpmos_11 gpmos bpmos_12 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos13 bpmos_12 gpmos bpmos_13 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos14 bpmos_13 gpmos bpmos_14 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos15 bpmos_14 gpmos bpmos_15 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos16 bpmos_15 gpmos bpmos_16 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos17 bpmos_16 gpmos bpmos_17 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos18 bpmos_17 gpmos bpmos_18 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos19 bpmos_18 gpmos bpmos_19 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos20 bpmos_19 gpmos bpmos_20 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos21 bpmos_20 gpmos bpmos_21 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos22 bpmos_21 gpmos bpmos_22 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos23 bpmos_22 gpmos bpmos_23 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos24 bpmos_23 gpmos bpmos_24 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos25 bpmos_24 gpmos bpmos_25 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos26 bpmos_25 gpmos bpmos_26 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos27 bpmos_26 gpmos bpmos_27 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos28 bpmos_27 gpmos bpmos_28 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos29 bpmos_28 gpmos bpmos_29 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos30 bpmos_29 gpmos bare pot sg13_lv_pmos w=0.15u l=10u ng=1
* the same devices at the potential, for their gate current
Vgate gate pot dc 0
Xngm2p_tail_1_1 tailngm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm2p_tail_2_1 tailngm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm2p_tail_3_1 tailngm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm2p_tail_4_1 tailngm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm2p_tail_5_1 tailngm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm2p_tail_6_1 tailngm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm2p_tail_7_1 tailngm2p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm2p ngm2p_drain gate tailngm2p tailngm2p sg13_lv_pmos w=4u l=0.5u ng=2
Xngm2p_load ngm2p_drain ngm2p_drain 0 0 sg13_lv_nmos w=0.5u l=10u ng=2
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
