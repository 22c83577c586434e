Rfeed at ss_cold on vref: pmos 4 elements from 8 units on 1/5 of a nano line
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
* small-signal value, both ends at the potential
Xhpmos1 pot gpmos hpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos2 hpmos_1 gpmos hpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos3 hpmos_2 gpmos hpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos4 hpmos_3 gpmos hi pot sg13_lv_pmos w=0.15u l=10u ng=1
Vtest hi pot dc 0 ac 1
* the node it biases
Xspmos1 pot gpmos spmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos2 spmos_1 gpmos spmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos3 spmos_2 gpmos spmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos4 spmos_3 gpmos node pot sg13_lv_pmos w=0.15u l=10u ng=1
Xnbm1p_tail_1_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p_tail_2_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p_tail_3_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p_tail_4_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p_tail_5_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p_tail_6_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p_tail_7_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p_tail_8_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p_tail_9_1 tailnbm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnbm1p nbm1p_drain node tailnbm1p tailnbm1p sg13_lv_pmos w=20u l=0.5u ng=4
Xnbm1p_load nbm1p_drain nbm1p_drain 0 0 sg13_lv_nmos w=1.8u l=10u ng=2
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
Xbpmos4 bpmos_3 gpmos bare pot sg13_lv_pmos w=0.15u l=10u ng=1
* the same devices at the potential, for their gate current
Vgate gate pot dc 0
Xngm1p_tail_1_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p_tail_2_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p_tail_3_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p_tail_4_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p_tail_5_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p_tail_6_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p_tail_7_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p_tail_8_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p_tail_9_1 tailngm1p vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xngm1p ngm1p_drain gate tailngm1p tailngm1p sg13_lv_pmos w=20u l=0.5u ng=4
Xngm1p_load ngm1p_drain ngm1p_drain 0 0 sg13_lv_nmos w=1.8u l=10u ng=2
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
