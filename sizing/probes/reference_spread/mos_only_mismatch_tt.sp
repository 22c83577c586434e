Reference mos_only at tt, mismatch sample of seed 1
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.temp 27

.option seed=1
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
* MOS part of RB
Xmr1 rbtop vg 0 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmr2 rbtop vg 0 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmr3 rbtop vg 0 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xpg vg vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xmd1_1 vg vg md1_1 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd1_2 md1_1 vg md1_2 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd1_3 md1_2 vg md1_3 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd1_4 md1_3 vg 0 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd2_1 vg vg md2_1 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd2_2 md2_1 vg md2_2 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd2_3 md2_2 vg md2_3 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd2_4 md2_3 vg 0 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd3_1 vg vg md3_1 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd3_2 md3_1 vg md3_2 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd3_3 md3_2 vg md3_3 0 sg13_lv_nmos w=0.5u l=10u ng=1
Xmd3_4 md3_3 vg 0 0 sg13_lv_nmos w=0.5u l=10u ng=1
* start-up
Vstart vdd startsrc 0
Xstart vn hold startsrc vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xstartvp 0 hold vp vdd sg13_lv_pmos w=1u l=1u ng=1
Xrelease hold vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xhold hold 0 cap_cmim w=5.11u l=5.11u
Xstartvg vg hold startsrc vdd sg13_lv_pmos w=0.15u l=10u ng=1
.nodeset v(vp)=0.75 v(vn)=0.15 v(vc)=0.55 v(hold)=1.2 v(vg)=0.3
.control
set num_threads=1
op
echo "core_a = $&i(Vcore)"
.endc
.end
