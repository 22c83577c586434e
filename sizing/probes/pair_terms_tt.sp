Pair 1 offset terms on the kit model at tt 27 C: the gate-referred step of each mismatch parameter
* Pair 1 as the extraction writes it, eight 2/1 um fingers a side, in the diff_pair bench's circuit
* (1 uA tail, gates at 0.4 V, drains at vdd/2). In each copy every A finger has one parameter moved:
* delvto by 1 mV, factuo by 1%, w by 1% or l by 1%. Each finger is the kit's PSP card with our own
* instance line, because the kit's subcircuit does not pass delvto and factuo through. The one-sigma
* terms then use the kit's 3.9 mV um and 0.005 um (over sqrt(w l) of a finger), 4 nm and 2 nm, each
* finger drawn on its own (sqrt(8) per side) and sqrt(2) for the two sides.

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

.subckt finger d g s b w=2u l=1u ng=1 rfmode=0 pre_layout=1 factor=1 shift=0
.include sg13g2_moslv_parm.lib
N1 d g s b sg13g2_lv_nmos_psp w={w} l={l} nf=1 mult=1 dta=0 ngcon=2 factuo={factor} delvto={shift}
.ends finger

Vdd vdd 0 {vdd}
Vcm cm 0 0.4
Vid vid 0 0
Ega ga cm vid 0 0.5
Egb gb cm vid 0 -0.5

* copy n
XAn1 dan ga sn 0 finger
XAn2 dan ga sn 0 finger
XAn3 dan ga sn 0 finger
XAn4 dan ga sn 0 finger
XAn5 dan ga sn 0 finger
XAn6 dan ga sn 0 finger
XAn7 dan ga sn 0 finger
XAn8 dan ga sn 0 finger
XBn1 dbn gb sn 0 finger
XBn2 dbn gb sn 0 finger
XBn3 dbn gb sn 0 finger
XBn4 dbn gb sn 0 finger
XBn5 dbn gb sn 0 finger
XBn6 dbn gb sn 0 finger
XBn7 dbn gb sn 0 finger
XBn8 dbn gb sn 0 finger
Vdan dan 0 {vdd/2}
Vdbn dbn 0 {vdd/2}
Itailn sn 0 1u

* copy v
XAv1 dav ga sv 0 finger shift=1m
XAv2 dav ga sv 0 finger shift=1m
XAv3 dav ga sv 0 finger shift=1m
XAv4 dav ga sv 0 finger shift=1m
XAv5 dav ga sv 0 finger shift=1m
XAv6 dav ga sv 0 finger shift=1m
XAv7 dav ga sv 0 finger shift=1m
XAv8 dav ga sv 0 finger shift=1m
XBv1 dbv gb sv 0 finger
XBv2 dbv gb sv 0 finger
XBv3 dbv gb sv 0 finger
XBv4 dbv gb sv 0 finger
XBv5 dbv gb sv 0 finger
XBv6 dbv gb sv 0 finger
XBv7 dbv gb sv 0 finger
XBv8 dbv gb sv 0 finger
Vdav dav 0 {vdd/2}
Vdbv dbv 0 {vdd/2}
Itailv sv 0 1u

* copy u
XAu1 dau ga su 0 finger factor=1.01
XAu2 dau ga su 0 finger factor=1.01
XAu3 dau ga su 0 finger factor=1.01
XAu4 dau ga su 0 finger factor=1.01
XAu5 dau ga su 0 finger factor=1.01
XAu6 dau ga su 0 finger factor=1.01
XAu7 dau ga su 0 finger factor=1.01
XAu8 dau ga su 0 finger factor=1.01
XBu1 dbu gb su 0 finger
XBu2 dbu gb su 0 finger
XBu3 dbu gb su 0 finger
XBu4 dbu gb su 0 finger
XBu5 dbu gb su 0 finger
XBu6 dbu gb su 0 finger
XBu7 dbu gb su 0 finger
XBu8 dbu gb su 0 finger
Vdau dau 0 {vdd/2}
Vdbu dbu 0 {vdd/2}
Itailu su 0 1u

* copy w
XAw1 daw ga sw 0 finger w=2.02u
XAw2 daw ga sw 0 finger w=2.02u
XAw3 daw ga sw 0 finger w=2.02u
XAw4 daw ga sw 0 finger w=2.02u
XAw5 daw ga sw 0 finger w=2.02u
XAw6 daw ga sw 0 finger w=2.02u
XAw7 daw ga sw 0 finger w=2.02u
XAw8 daw ga sw 0 finger w=2.02u
XBw1 dbw gb sw 0 finger
XBw2 dbw gb sw 0 finger
XBw3 dbw gb sw 0 finger
XBw4 dbw gb sw 0 finger
XBw5 dbw gb sw 0 finger
XBw6 dbw gb sw 0 finger
XBw7 dbw gb sw 0 finger
XBw8 dbw gb sw 0 finger
Vdaw daw 0 {vdd/2}
Vdbw dbw 0 {vdd/2}
Itailw sw 0 1u

* copy l
XAl1 dal ga sl 0 finger l=1.01u
XAl2 dal ga sl 0 finger l=1.01u
XAl3 dal ga sl 0 finger l=1.01u
XAl4 dal ga sl 0 finger l=1.01u
XAl5 dal ga sl 0 finger l=1.01u
XAl6 dal ga sl 0 finger l=1.01u
XAl7 dal ga sl 0 finger l=1.01u
XAl8 dal ga sl 0 finger l=1.01u
XBl1 dbl gb sl 0 finger
XBl2 dbl gb sl 0 finger
XBl3 dbl gb sl 0 finger
XBl4 dbl gb sl 0 finger
XBl5 dbl gb sl 0 finger
XBl6 dbl gb sl 0 finger
XBl7 dbl gb sl 0 finger
XBl8 dbl gb sl 0 finger
Vdal dal 0 {vdd/2}
Vdbl dbl 0 {vdd/2}
Itaill sl 0 1u

.control
set num_threads=1
dc Vid -20m 20m 0.05m
let splitn = i(Vdbn) - i(Vdan)
meas dc vosn when splitn=0
let splitv = i(Vdbv) - i(Vdav)
meas dc vosv when splitv=0
let splitu = i(Vdbu) - i(Vdau)
meas dc vosu when splitu=0
let splitw = i(Vdbw) - i(Vdaw)
meas dc vosw when splitw=0
let splitl = i(Vdbl) - i(Vdal)
meas dc vosl when splitl=0

* gate-referred step of each parameter, mV
let step_v = (vosv - vosn) * 1000
let step_u = (vosu - vosn) * 1000
let step_w = (vosw - vosn) * 1000
let step_l = (vosl - vosn) * 1000

* one-sigma terms of the offset, mV
let delvto = sqrt(2) * abs(step_v) * 3.9 / sqrt(2 * 1) / sqrt(8)
let factuo = sqrt(2) * abs(step_u) * 0.5 / sqrt(2 * 1) / sqrt(8)
let width = sqrt(2) * abs(step_w) * (4e-3 / 2 * 100) / sqrt(8)
let length = sqrt(2) * abs(step_l) * (2e-3 / 1 * 100) / sqrt(8)
let total = sqrt(delvto^2 + factuo^2 + width^2 + length^2)
let vosn_mv = vosn * 1000
echo "vos_nominal_mv = $&vosn_mv"
echo "step_delvto_1mv_mv = $&step_v"
echo "step_factuo_1pct_mv = $&step_u"
echo "step_w_1pct_mv = $&step_w"
echo "step_l_1pct_mv = $&step_l"
echo "sigma_delvto_mv = $&delvto"
echo "sigma_factuo_mv = $&factuo"
echo "sigma_w_mv = $&width"
echo "sigma_l_mv = $&length"
echo "sigma_total_mv = $&total"
.endc

.end
