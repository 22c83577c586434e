sg13_lv_nmos and sg13_lv_pmos alone at tt 27 C: bulk current a guard ring carries, and drain current per mV of bulk shift
* Sizes of tc_guard_ring: NMOS 0.3/0.13 um, NMOS 8 x 2/0.13 um, PMOS 2 x 1/0.5 um.
* ib_on: bulk current at |vgs| = |vds| = 1.2 V. ib_off: at vgs = 0, |vds| = 1.2 V.
* At |vgs| = 0.35 V and |vds| = 0.6 V, bulk_pct_per_mv is the drop of drain current for 1 mV of
* reverse bulk bias and gate_pct_per_mv its rise for 1 mV more gate drive, so their ratio is gmb/gm
* and n = 1 / (U_T gm/I). Hand figure: gmb/I = (gmb/gm) / (n U_T), 0.31 %/mV for gmb/gm = 0.10 and n = 1.25.

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 vwi=0.35 shift=0.001
.options reltol=1e-7 abstol=1e-16

Vdd vdd 0 {vdd}

* on: gate and drain at vdd, bulk current through its own source
XN1on vdd vdd 0 bn1on sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2on vdd vdd 0 bn2on sg13_lv_nmos w=16u l=0.13u ng=8
XP3on 0 0 vdd bp3on sg13_lv_pmos w=2u l=0.5u ng=2
Vbn1on bn1on 0 0
Vbn2on bn2on 0 0
Vbp3on bp3on vdd 0

* off: gate on source
XN1off vdd 0 0 bn1off sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2off vdd 0 0 bn2off sg13_lv_nmos w=16u l=0.13u ng=8
XP3off 0 vdd vdd bp3off sg13_lv_pmos w=2u l=0.5u ng=2
Vbn1off bn1off 0 0
Vbn2off bn2off 0 0
Vbp3off bp3off vdd 0

* weak inversion: as biased (a), bulk 1 mV reverse biased (b), gate 1 mV higher (c)
Vgn gn 0 {vwi}
Vgp gp 0 {vdd-vwi}
Vgnc gnc 0 {vwi+shift}
Vgpc gpc 0 {vdd-vwi-shift}
Vbnb bnb 0 {-shift}
Vbpb bpb 0 {vdd+shift}
Vdn dn 0 {vdd/2}
Vdp dp 0 {vdd/2}
XN1a dn1a gn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XN1b dn1b gn 0 bnb sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2a dn2a gn 0 0 sg13_lv_nmos w=16u l=0.13u ng=8
XN2b dn2b gn 0 bnb sg13_lv_nmos w=16u l=0.13u ng=8
XP3a dp3a gp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
XP3b dp3b gp vdd bpb sg13_lv_pmos w=2u l=0.5u ng=2
XN1c dn1c gnc 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2c dn2c gnc 0 0 sg13_lv_nmos w=16u l=0.13u ng=8
XP3c dp3c gpc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
Vn1a dn dn1a 0
Vn1b dn dn1b 0
Vn2a dn dn2a 0
Vn2b dn dn2b 0
Vp3a dp3a dp 0
Vp3b dp3b dp 0
Vn1c dn dn1c 0
Vn2c dn dn2c 0
Vp3c dp3c dp 0

.control
set num_threads=1
op
let ib_on_1 = abs(i(Vbn1on)) * 1e12
let ib_on_2 = abs(i(Vbn2on)) * 1e12
let ib_on_3 = abs(i(Vbp3on)) * 1e12
let ib_off_1 = abs(i(Vbn1off)) * 1e12
let ib_off_2 = abs(i(Vbn2off)) * 1e12
let ib_off_3 = abs(i(Vbp3off)) * 1e12
let id_1 = abs(i(Vn1a)) * 1e9
let id_2 = abs(i(Vn2a)) * 1e9
let id_3 = abs(i(Vp3a)) * 1e9
let bulk_1 = (1 - i(Vn1b) / i(Vn1a)) * 100
let bulk_2 = (1 - i(Vn2b) / i(Vn2a)) * 100
let bulk_3 = (1 - i(Vp3b) / i(Vp3a)) * 100
let gate_1 = (i(Vn1c) / i(Vn1a) - 1) * 100
let gate_2 = (i(Vn2c) / i(Vn2a) - 1) * 100
let gate_3 = (i(Vp3c) / i(Vp3a) - 1) * 100
let ratio_1 = bulk_1 / gate_1
let ratio_2 = bulk_2 / gate_2
let ratio_3 = bulk_3 / gate_3
let n_1 = 100 / (gate_1 * 25.85)
let n_2 = 100 / (gate_2 * 25.85)
let n_3 = 100 / (gate_3 * 25.85)
echo "ib_on_pa = $&ib_on_1 $&ib_on_2 $&ib_on_3"
echo "ib_off_pa = $&ib_off_1 $&ib_off_2 $&ib_off_3"
echo "id_wi_na = $&id_1 $&id_2 $&id_3"
echo "bulk_pct_per_mv = $&bulk_1 $&bulk_2 $&bulk_3"
echo "gate_pct_per_mv = $&gate_1 $&gate_2 $&gate_3"
echo "gmb_over_gm = $&ratio_1 $&ratio_2 $&ratio_3"
echo "n = $&n_1 $&n_2 $&n_3"
.endc

.end
