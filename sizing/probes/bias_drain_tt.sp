Drain-voltage dependence of the lv NMOS in weak inversion at tt: one 10/2 um device at 0.8 V and 0.12 V of drain
* Same gate (0.12 V) and source; the ratio of the two currents is what an uncascoded beta multiplier
* sees as an extra factor on K. The source step of U_T ln 4 shows the source slope.

.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 0.12
Vd d 0 0.8
Vs s 0 0
Vd2 d2 0 0.12
X1 d g s 0 sg13_lv_nmos w=10u l=2u ng=1
X2 d2 g 0 0 sg13_lv_nmos w=10u l=2u ng=1
.control
set num_threads=1
op
let high = i(Vd)
let low = i(Vd2)
echo "id_high_a = $&high"
echo "id_low_a = $&low"
alter Vs dc=0.0358
op
let stepped = i(Vd)
echo "id_source_step_a = $&stepped"
.endc
.end
