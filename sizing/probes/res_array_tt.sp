Resistor arrays at tt 27 C: wiring and contact share and the ratio of both 1:4 arrays of the extracted tc_res_array
* The run folder holds the kit's .spiceinit and the netlist that signoff extracted with parasitics = "rc",
* copied from build/signoff/primitives/netlists/tc_res_array.spice to tc_res_array_extracted.spice.
* Every unit has 0.1 V across it (0.1 V on A, 0.4 V on B), bulk on ground. Magic writes every extracted
* unit with postsim=1, which takes 4.5 Ohm um / w out of each head term because the contacts come as wires,
* so the unit alone is given both ways.

.lib cornerRES.lib res_typ
.temp 27
.include tc_res_array_extracted.spice

* both arrays of the extracted cell
Xdut aa1 ab1 ba1 bb1 aa2 ab2 ba2 bb2 0 tc_res_array
Vaa1 aa1 0 0.1
Vab1 ab1 0 0
Vba1 ba1 0 0.4
Vbb1 bb1 0 0
Vaa2 aa2 0 0.1
Vab2 ab2 0 0
Vba2 ba2 0 0.4
Vbb2 bb2 0 0

* one unit of each size alone, as extracted and as the kit writes it
XU1 u1 0 0 rppd w=0.5u l=10u postsim=1
XU2 u2 0 0 rppd w=1u l=10u postsim=1
XK1 k1 0 0 rppd w=0.5u l=10u
XK2 k2 0 0 rppd w=1u l=10u
Vu1 u1 0 0.1
Vu2 u2 0 0.1
Vk1 k1 0 0.1
Vk2 k2 0 0.1

.control
set num_threads=1
op
let unit1 = -0.1 / i(Vu1)
let unit2 = -0.1 / i(Vu2)
let kit1 = -0.1 / i(Vk1)
let kit2 = -0.1 / i(Vk2)
let ra1 = -0.1 / i(Vaa1)
let rb1 = -0.4 / i(Vba1)
let ra2 = -0.1 / i(Vaa2)
let rb2 = -0.4 / i(Vba2)
let wire_a1 = ra1 - unit1
let wire_b1 = rb1 - 4 * unit1
let wire_a2 = ra2 - unit2
let wire_b2 = rb2 - 4 * unit2
let share_a1 = wire_a1 / ra1 * 100
let share_b1 = wire_b1 / rb1 * 100
let share_a2 = wire_a2 / ra2 * 100
let share_b2 = wire_b2 / rb2 * 100
let excess1 = rb1 - 4 * ra1
let excess2 = rb2 - 4 * ra2
let error1 = abs(rb1 / ra1 / 4 - 1) * 100
let error2 = abs(rb2 / ra2 / 4 - 1) * 100
echo "r_unit_kit_ohm = $&kit1"
echo "r_unit_kit_ohm = $&kit2"
echo "r_unit_postsim_ohm = $&unit1"
echo "r_unit_postsim_ohm = $&unit2"
echo "r_a_ohm = $&ra1"
echo "r_a_ohm = $&ra2"
echo "r_b_ohm = $&rb1"
echo "r_b_ohm = $&rb2"
echo "wiring_a_ohm = $&wire_a1"
echo "wiring_a_ohm = $&wire_a2"
echo "wiring_b_ohm = $&wire_b1"
echo "wiring_b_ohm = $&wire_b2"
echo "wiring_share_a_pct = $&share_a1"
echo "wiring_share_a_pct = $&share_a2"
echo "wiring_share_b_pct = $&share_b1"
echo "wiring_share_b_pct = $&share_b2"
echo "rb_less_4ra_ohm = $&excess1"
echo "rb_less_4ra_ohm = $&excess2"
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
.endc

.end
