Reference mos_only at tt: power-up from a 1 us ramp, then a supply sweep
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* Ideal: the supply alone.
Vdd vdd 0 dc 1.2 pwl(0 0 1e-06 1.2)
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
.control
set num_threads=1
tran 5e-09 2e-05 0 5e-09 uic
meas tran final find i(Vcore) at=2e-05
meas tran settled find i(Vcore) at=1.5e-05
let level = 0.9 * final
meas tran t90 when i(Vcore)=level rise=1
meas tran leak find i(Vstart) at=2e-05
echo "tran_final_a = $&final"
echo "tran_settled_a = $&settled"
echo "tran_t90_s = $&t90"
echo "tran_startup_a = $&leak"
reset
op
echo "op_vcore_a = $&i(Vcore)"
dc Vdd 1.08 1.32 0.01
let vcore_108 = i(Vcore)[0]
echo "vcore_108_a = $&vcore_108"
let supply_108 = -i(Vdd)[0]
echo "supply_108_a = $&supply_108"
let vcore_120 = i(Vcore)[12]
echo "vcore_120_a = $&vcore_120"
let supply_120 = -i(Vdd)[12]
echo "supply_120_a = $&supply_120"
let vcore_132 = i(Vcore)[24]
echo "vcore_132_a = $&vcore_132"
let supply_132 = -i(Vdd)[24]
echo "supply_132_a = $&supply_132"
.endc
.end
