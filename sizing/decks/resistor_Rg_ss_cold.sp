Rg at ss_cold on vbd: pmos 4 elements from 4 units at 0.3481 nA
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40

* Ideal: supply, the potential, the copied current, the neighbour's bias and the test steps.
Vdd vdd 0 dc 1.08
Vpot pot 0 dc 0.679248
Vload load 0 dc 0.25
Vhi hi 0 dc 0.680248
Vlo lo 0 dc 0.678248
* replicas
Ireppmos gpmos 0 dc 3.48128e-10
Xreppmos1 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos2 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos3 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos4 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
* small-signal value from a step either way, so that junction leakage cancels
Xhpmos1 pot gpmos hpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos2 hpmos_1 gpmos hpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos3 hpmos_2 gpmos hpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos4 hpmos_3 gpmos hi pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos1 pot gpmos lpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos2 lpmos_1 gpmos lpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos3 lpmos_2 gpmos lpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos4 lpmos_3 gpmos lo pot sg13_lv_pmos w=0.15u l=10u ng=1
* the node it biases, and the neighbour's gate current at the potential
Xspmos1 pot gpmos spmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos2 spmos_1 gpmos spmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos3 spmos_2 gpmos spmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos4 spmos_3 gpmos node pot sg13_lv_pmos w=0.15u l=10u ng=1
* the same strings with nothing on their node, for their own share of the shift
Xbpmos1 pot gpmos bpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos2 bpmos_1 gpmos bpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos3 bpmos_2 gpmos bpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos4 bpmos_3 gpmos bare pot sg13_lv_pmos w=0.15u l=10u ng=1
Isinknb srcnb 0 dc 2.95972e-07
Xnb vdd node srcnb 0 sg13_lv_nmos w=10u l=0.5u ng=1
Vgate gate pot dc 0
Isinkng srcng 0 dc 2.95972e-07
Xng vdd gate srcng 0 sg13_lv_nmos w=10u l=0.5u ng=1
.control
set num_threads=1
option gmin=1e-18
op
let conductance = (i(Vlo) - i(Vhi)) / 0.002
let resistance = 1 / conductance
echo "r_ohm = $&resistance"
let shift = v(node) - v(pot)
echo "shift_v = $&shift"
let own_shift = v(bare) - v(pot)
echo "own_shift_v = $&own_shift"
let gate_current = -i(Vgate)
echo "ig_a = $&gate_current"
let vgs_pmos = v(pot) - v(gpmos)
echo "vgs_pmos_v = $&vgs_pmos"
.endc
.end
