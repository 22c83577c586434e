Stage 1 draft at ss_cold, ss -40 C: open-loop gain, overlap across Cf and closed-loop gain of a plain 5T OTA
* PMOS 20/0.5 um pair at 1.3 uA, NMOS 1/10 um mirror, PMOS 2/4 um tail from an ideal reference current.
* Cin 1.1 pF and Cf 44 fF (c_in and c_f in the control part) (the 40 fF unit at wcs), 113 fF load, ideal 1 GOhm Rf, both inputs at 0.4 V.
* Hand value of the gain with Cf alone: Cin/Cf x A0 beta / (1 + A0 beta), beta = Cf / (Cin + Cf + Cgg).
* A second run puts the overlap that lies across Cf into the same expression.
* The last part sweeps the drain of a 10/4 um NMOS at 250 nA, for its output resistance.

.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08 vref=0.4 itail=1.3u cin=1.1p cf=44f cl=113f rf=1g

Vdd vdd 0 {vdd}
Vref ref 0 {vref}
Vin in ref 0 ac 1
Cin in inn {cin}
Cf inn out {cf}
Rf inn out {rf}
Cl out 0 {cl}
Ib bias 0 {itail}
Xb bias bias vdd vdd sg13_lv_pmos w=2u l=4u ng=1
Xt tail bias vdd vdd sg13_lv_pmos w=2u l=4u ng=1
X1 d1 ref tail vdd sg13_lv_pmos w=20u l=0.5u ng=1
X2 out inn tail vdd sg13_lv_pmos w=20u l=0.5u ng=1
X3 d1 d1 0 0 sg13_lv_nmos w=1u l=10u ng=1
X4 out d1 0 0 sg13_lv_nmos w=1u l=10u ng=1

* output resistance of a long NMOS in weak inversion
Il 0 lg 250n
Xl lg lg 0 0 sg13_lv_nmos w=10u l=4u ng=1
Xlo ld lg 0 0 sg13_lv_nmos w=10u l=4u ng=1
Vld ld 0 0.1

.control
set num_threads=1
let c_in = 1.1p
let c_f = 44f
op
let gm1 = @n.x2.nsg13_lv_pmos[gm]
let gds_pair = @n.x2.nsg13_lv_pmos[gds]
let gds_mirror = @n.x4.nsg13_lv_nmos[gds]
let a0 = gm1 / (gds_pair + gds_mirror)
let cgg = @n.x2.nsg13_lv_pmos[cgg] + @n.x2.nsg13_lv_pmos[cgsol] + @n.x2.nsg13_lv_pmos[cgdol]
let cgd = @n.x2.nsg13_lv_pmos[cgdol] + @n.x2.nsg13_lv_pmos[cgd]
let beta = c_f / (c_in + c_f + cgg)
let hand_cf_alone = c_in / c_f * a0 * beta / (1 + a0 * beta)
let beta_overlap = (c_f + cgd) / (c_in + c_f + cgg)
let hand_with_overlap = c_in / (c_f + cgd) * a0 * beta_overlap / (1 + a0 * beta_overlap)
echo "a0 = $&a0"
let pair_ratio = gm1 / gds_pair
let mirror_ratio = @n.x4.nsg13_lv_nmos[gm] / gds_mirror
echo "pair_gm_over_gds = $&pair_ratio"
echo "mirror_gm_over_gds = $&mirror_ratio"
echo "gds_pair_s = $&gds_pair"
echo "gds_mirror_s = $&gds_mirror"
echo "overlap_across_cf_f = $&cgd"
echo "gain_hand_cf_alone = $&hand_cf_alone"
echo "gain_hand_with_overlap = $&hand_with_overlap"
ac dec 40 10 100meg
let gain = mag(v(out))
meas ac gain_mid find gain at=50k
let open = mag(v(out) / (v(inn) - v(ref)))
meas ac open_loop find open at=50k
echo "gain_ac = $&gain_mid"
echo "open_loop_ac = $&open_loop"
dc Vld 0.1 1.0 0.1
let rout = 0.9 / (i(Vld)[0] - i(Vld)[9])
echo "nmos_10_4_rout_ohm = $&rout"
.endc

.end
