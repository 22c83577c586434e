rppd kit model alone at tt 27 C: resistance, head share, bias and bend
* Every resistor has 0.1 V across it, bulk on ground; the last run repeats at 1.2 V.
* Hand value for each: 260 Ohm/sq times l/w plus 35 Ohm um / w for each of the two heads.

.lib cornerRES.lib res_typ
.temp 27
.param vr=0.1

* straight single bodies, w/l in um
X1 n1 0 0 rppd w=0.5u l=0.5u
X2 n2 0 0 rppd w=0.5u l=50u
X3 n3 0 0 rppd w=1u l=4u
X4 n4 0 0 rppd w=2u l=2u
X5 n5 0 0 rppd w=5u l=0.5u
V1 n1 0 {vr}
V2 n2 0 {vr}
V3 n3 0 {vr}
V4 n4 0 {vr}
V5 n5 0 {vr}

* four 0.5/10 um segments in series against one 0.5/40 um body
XS1 s0 s1 0 rppd w=0.5u l=10u
XS2 s1 s2 0 rppd w=0.5u l=10u
XS3 s2 s3 0 rppd w=0.5u l=10u
XS4 s3 0 0 rppd w=0.5u l=10u
Vs s0 0 {vr}
XL nl 0 0 rppd w=0.5u l=40u
Vl nl 0 {vr}

* the same 40 um folded once by the model's own bend term (b=1, ps=0.18 um)
XB nb 0 0 rppd w=0.5u l=20u b=1 ps=0.18u
Vb nb 0 {vr}

.control
set num_threads=1
op
let r1 = -v(n1) / i(V1)
let r2 = -v(n2) / i(V2)
let r3 = -v(n3) / i(V3)
let r4 = -v(n4) / i(V4)
let r5 = -v(n5) / i(V5)
let rs = -v(s0) / i(Vs)
let rl = -v(nl) / i(Vl)
let rb = -v(nb) / i(Vb)
let hand1 = 260 * 0.5 / 0.5 + 2 * 35 / 0.5
let hand2 = 260 * 50 / 0.5 + 2 * 35 / 0.5
let hand3 = 260 * 4 / 1 + 2 * 35 / 1
let hand4 = 260 * 2 / 2 + 2 * 35 / 2
let hand5 = 260 * 0.5 / 5 + 2 * 35 / 5
let head1 = 2 * 35 / 0.5 / r1
let head2 = 2 * 35 / 0.5 / r2
let head5 = 2 * 35 / 5 / r5
let ratio1 = r1 / hand1
let ratio2 = r2 / hand2
let ratio3 = r3 / hand3
let ratio4 = r4 / hand4
let ratio5 = r5 / hand5
let segments_over_single = rs / rl
let bent_over_single = rb / rl
echo "r_0p5_0p5_ohm = $&r1"
echo "r_0p5_50_ohm = $&r2"
echo "r_1_4_ohm = $&r3"
echo "r_2_2_ohm = $&r4"
echo "r_5_0p5_ohm = $&r5"
echo "model_over_hand_0p5_0p5 = $&ratio1"
echo "model_over_hand_0p5_50 = $&ratio2"
echo "model_over_hand_1_4 = $&ratio3"
echo "model_over_hand_2_2 = $&ratio4"
echo "model_over_hand_5_0p5 = $&ratio5"
echo "head_share_0p5_0p5 = $&head1"
echo "head_share_0p5_50 = $&head2"
echo "head_share_5_0p5 = $&head5"
echo "r_four_segments_ohm = $&rs"
echo "r_single_40_ohm = $&rl"
echo "segments_over_single = $&segments_over_single"
echo "bent_over_single = $&bent_over_single"
alterparam vr=1.2
reset
op
let r2hi = -v(n2) / i(V2)
let bias_shift = r2hi / op1.r2 - 1
echo "r_0p5_50_at_1v2_ohm = $&r2hi"
echo "bias_shift_0p5_50 = $&bias_shift"
.endc

.end
