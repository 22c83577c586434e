Diode-connected stacks at 50 nA (PTAT, 0.713186 of tt) on the kit models at ss_cold: vref and vbd candidates
* Each candidate is fed by an ideal current source; n = NMOS diodes in series (bulk on vss),
* p = PMOS diodes in series (n-well on each source). Printed: the top node of each stack.

.lib cornerMOSlv.lib mos_ss
.temp -40

Vdd vdd 0 1.08
* n 1/10 um, 1 in series
I0 vdd top0 3.56593e-08
X0_0 top0 top0 0 0 sg13_lv_nmos w=1u l=10u ng=1
* n 1/10 um, 2 in series
I1 vdd top1 3.56593e-08
X1_0 top1 top1 s1_0 0 sg13_lv_nmos w=1u l=10u ng=1
X1_1 s1_0 s1_0 0 0 sg13_lv_nmos w=1u l=10u ng=1
* n 1/2 um, 2 in series
I2 vdd top2 3.56593e-08
X2_0 top2 top2 s2_0 0 sg13_lv_nmos w=1u l=2u ng=1
X2_1 s2_0 s2_0 0 0 sg13_lv_nmos w=1u l=2u ng=1
* n 4/2 um, 2 in series
I3 vdd top3 3.56593e-08
X3_0 top3 top3 s3_0 0 sg13_lv_nmos w=4u l=2u ng=1
X3_1 s3_0 s3_0 0 0 sg13_lv_nmos w=4u l=2u ng=1
* n 0.5/20 um, 1 in series
I4 vdd top4 3.56593e-08
X4_0 top4 top4 0 0 sg13_lv_nmos w=0.5u l=20u ng=1
* n 0.3/40 um, 1 in series
I5 vdd top5 3.56593e-08
X5_0 top5 top5 0 0 sg13_lv_nmos w=0.3u l=40u ng=1
* p 1/10 um, 1 in series
I6 vdd top6 3.56593e-08
X6_0 0 0 top6 top6 sg13_lv_pmos w=1u l=10u ng=1
* p 1/2 um, 1 in series
I7 vdd top7 3.56593e-08
X7_0 0 0 top7 top7 sg13_lv_pmos w=1u l=2u ng=1
* p 0.5/20 um, 1 in series
I8 vdd top8 3.56593e-08
X8_0 0 0 top8 top8 sg13_lv_pmos w=0.5u l=20u ng=1
* p 0.15/20 um, 1 in series
I9 vdd top9 3.56593e-08
X9_0 0 0 top9 top9 sg13_lv_pmos w=0.15u l=20u ng=1
* p 0.15/40 um, 1 in series
I10 vdd top10 3.56593e-08
X10_0 0 0 top10 top10 sg13_lv_pmos w=0.15u l=40u ng=1
.control
set num_threads=1
op
echo "top0_v = $&v(top0)"
echo "top1_v = $&v(top1)"
echo "top2_v = $&v(top2)"
echo "top3_v = $&v(top3)"
echo "top4_v = $&v(top4)"
echo "top5_v = $&v(top5)"
echo "top6_v = $&v(top6)"
echo "top7_v = $&v(top7)"
echo "top8_v = $&v(top8)"
echo "top9_v = $&v(top9)"
echo "top10_v = $&v(top10)"
.endc
.end
