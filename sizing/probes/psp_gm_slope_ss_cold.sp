PSP op values of sg13_lv_pmos 1/10 um at ss_cold: which drain current gm is the slope of
* Near Vsg = 0 the drain current of a long PMOS at -40 C is mostly gate tunnelling current that
* leaves by the drain. The op value gm is compared with the numerical slopes of the channel
* current ids and of the drain current ide at three gate voltages, 1 mV steps.

.lib cornerMOSlv.lib mos_ss
.temp -40

X1 d g 0 0 sg13_lv_pmos w=1u l=10u ng=1
Vd d 0 -0.54
Vg g 0 0

.control
set num_threads=1
save @n.x1.nsg13_lv_pmos[ids] @n.x1.nsg13_lv_pmos[ide] @n.x1.nsg13_lv_pmos[gm]
dc Vg 0 -0.1 -0.001
* slopes against Vsg, so against the swept Vg with the sign turned
let ids = @n.x1.nsg13_lv_pmos[ids]
let ide = @n.x1.nsg13_lv_pmos[ide]
let gm = @n.x1.nsg13_lv_pmos[gm]
let slope_ids = -deriv(ids)
let slope_ide = -deriv(ide)
meas dc gm_10mv find gm at=-0.01
meas dc slope_ids_10mv find slope_ids at=-0.01
meas dc slope_ide_10mv find slope_ide at=-0.01
meas dc gm_90mv find gm at=-0.09
meas dc slope_ids_90mv find slope_ids at=-0.09
meas dc slope_ide_90mv find slope_ide at=-0.09
meas dc ids_10mv find ids at=-0.01
meas dc ide_10mv find ide at=-0.01
echo "gm_10mv = $&gm_10mv"
echo "slope_ids_10mv = $&slope_ids_10mv"
echo "slope_ide_10mv = $&slope_ide_10mv"
echo "gm_90mv = $&gm_90mv"
echo "slope_ids_90mv = $&slope_ids_90mv"
echo "slope_ide_90mv = $&slope_ide_90mv"
echo "ids_10mv = $&ids_10mv"
echo "ide_10mv = $&ide_10mv"
.endc

.end
