Rf1 at ss_cold on vref: pmos 8 elements from 8 units at 0.6266 nA
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40

* Ideal: supply, the potential, the copied current, the neighbour's bias and the test steps.
Vdd vdd 0 dc 1.08
Vpot pot 0 dc 0.423448
Vload load 0 dc 0.25
Vhi hi 0 dc 0.424448
Vlo lo 0 dc 0.422448
* replicas
Ireppmos gpmos 0 dc 6.2663e-10
Xreppmos1 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos2 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos3 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos4 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos5 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos6 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos7 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
Xreppmos8 gpmos gpmos pot pot sg13_lv_pmos w=0.15u l=10u ng=1
* small-signal value from a step either way, so that junction leakage cancels
Xhpmos1 pot gpmos hpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos2 hpmos_1 gpmos hpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos3 hpmos_2 gpmos hpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos4 hpmos_3 gpmos hpmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos5 hpmos_4 gpmos hpmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos6 hpmos_5 gpmos hpmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos7 hpmos_6 gpmos hpmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xhpmos8 hpmos_7 gpmos hi pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos1 pot gpmos lpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos2 lpmos_1 gpmos lpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos3 lpmos_2 gpmos lpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos4 lpmos_3 gpmos lpmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos5 lpmos_4 gpmos lpmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos6 lpmos_5 gpmos lpmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos7 lpmos_6 gpmos lpmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xlpmos8 lpmos_7 gpmos lo pot sg13_lv_pmos w=0.15u l=10u ng=1
* the node it biases, and the neighbour's gate current at the potential
Xspmos1 pot gpmos spmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos2 spmos_1 gpmos spmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos3 spmos_2 gpmos spmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos4 spmos_3 gpmos spmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos5 spmos_4 gpmos spmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos6 spmos_5 gpmos spmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos7 spmos_6 gpmos spmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xspmos8 spmos_7 gpmos node pot sg13_lv_pmos w=0.15u l=10u ng=1
* the same strings with nothing on their node, for their own share of the shift
Xbpmos1 pot gpmos bpmos_1 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos2 bpmos_1 gpmos bpmos_2 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos3 bpmos_2 gpmos bpmos_3 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos4 bpmos_3 gpmos bpmos_4 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos5 bpmos_4 gpmos bpmos_5 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos6 bpmos_5 gpmos bpmos_6 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos7 bpmos_6 gpmos bpmos_7 pot sg13_lv_pmos w=0.15u l=10u ng=1
Xbpmos8 bpmos_7 gpmos bare pot sg13_lv_pmos w=0.15u l=10u ng=1
Itailnb vdd tailnb dc 7.31016e-07
Xnb load node tailnb tailnb sg13_lv_pmos w=20u l=0.5u ng=4
Vgate gate pot dc 0
Itailng vdd tailng dc 7.31016e-07
Xng load gate tailng tailng sg13_lv_pmos w=20u l=0.5u ng=4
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
