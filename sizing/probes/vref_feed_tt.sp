vref feed start-up and gate current, tt 27 C
* Each feed is one 0.15/20 um element whose gate sits a fixed offset from vref.
* The offsets are found in this run for the target resistance at this corner, so the feeds track perfectly.

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 vref=0.5

* supplies ramp up in 1 us
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vref vref 0 dc {vref} pwl(0 0 1u {vref})
Vload load 0 dc 0.25 pwl(0 0 1u 0.25)

* stage-1 input device on each node, 0.6 uA from a mirrored tail
.subckt input node vdd load
Ib bias 0 dc 0.6u pwl(0 0 1u 0.6u)
Xdiode bias bias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Xtail tail bias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Xin load node tail tail sg13_lv_pmos w=2u l=5u ng=1
.ends

* NMOS feed, gate offset from vref
.subckt nfeed vref node offset=0
Eg gi 0 vref 0 1
Vb g gi dc {offset}
Xf vref g node 0 sg13_lv_nmos w=0.15u l=20u ng=1
.ends

* PMOS feed, gate offset below vref, n-well on vref
.subckt pfeed vref node offset=0
Eg gi 0 vref 0 1
Vb gi g dc {offset}
Xf vref g node vref sg13_lv_pmos w=0.15u l=20u ng=1
.ends

* bypass switch, on for the first 20 us
Vsw sw 0 dc 0 pwl(0 0 1u {vdd} 20u {vdd} 20.01u 0)

* 3 Hz feeds, 25.3 GOhm with 2.1 pF and 17.1 GOhm with 3.1 pF
Xa vref feeda nfeed
Ca feeda 0 2.1p
Xia feeda vdd load input
Xb vref feedb nfeed
Cb feedb 0 3.1p
Xib feedb vdd load input

* 1 GOhm NMOS feed
Xc vref feedc nfeed
Cc feedc 0 2.1p
Xic feedc vdd load input

* 1 GOhm complementary feed, 2 GOhm each
Xdn vref feedd nfeed
Xdp vref feedd pfeed
Cd feedd 0 2.1p
Xid feedd vdd load input

* complementary feed with bypass switch
Xen vref feede nfeed
Xep vref feede pfeed
Xes vref sw feede 0 sg13_lv_nmos w=1u l=0.13u ng=1
Ce feede 0 2.1p
Xie feede vdd load input

* 3 Hz feed with bypass switch
Xfn vref feedf nfeed
Xfs vref sw feedf 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cf feedf 0 2.1p
Xif feedf vdd load input

* gate current of the input device at 0.5 V
Vgate gate 0 0.5
Xig gate vdd load input

* calibration elements, 1 mV either way so that junction leakage cancels
.subckt ncal vref hi lo
Eg gi 0 vref 0 1
Vb g gi dc 0
Xh vref g hi 0 sg13_lv_nmos w=0.15u l=20u ng=1
Xl vref g lo 0 sg13_lv_nmos w=0.15u l=20u ng=1
.ends
.subckt pcal vref hi lo
Eg gi 0 vref 0 1
Vb gi g dc 0
Xh vref g hi vref sg13_lv_pmos w=0.15u l=20u ng=1
Xl vref g lo vref sg13_lv_pmos w=0.15u l=20u ng=1
.ends
Vcal cal 0 {vref}
Vhi hi 0 {vref+0.001}
Vlo lo 0 {vref-0.001}
Vnh hi calnh 0
Vnl lo calnl 0
Xcn cal calnh calnl ncal
Vph hi calph 0
Vpl lo calpl 0
Xcp cal calph calpl pcal

.control
set num_threads=1
* gmin is lowered because the feeds pass femtoamperes and the default would swamp them.
option rndseed=1 gmin=1e-18

* gate offsets for each resistance
* The second sweep starts at the conductance minimum, because leakage makes the curve turn up again below it at ff_hot.
dc v.xcn.vb -0.7 0.5 1m
let conductance = (i(Vnh) - i(Vnl)) / 2m
meas dc floor_n min_at conductance
meas dc gmin_n min conductance
let rmax_gohm = 1e-9 / gmin_n
echo rmax_gohm = $&rmax_gohm
set floor_n = $&floor_n
dc v.xcn.vb $floor_n 0.5 1m
let conductance = (i(Vnh) - i(Vnl)) / 2m
let offset_a = $floor_n
let offset_b = $floor_n
meas dc offset_a when conductance=3.959e-11 cross=last
meas dc offset_b when conductance=5.844e-11 cross=last
meas dc offset_c when conductance=1e-9 cross=last
meas dc offset_n2 when conductance=5e-10 cross=last
set offset_a = $&offset_a
set offset_b = $&offset_b
set offset_c = $&offset_c
set offset_n2 = $&offset_n2
dc v.xcp.vb -0.3 0.7 1m
let conductance = (i(Vph) - i(Vpl)) / 2m
meas dc offset_p2 when conductance=5e-10 cross=last
set offset_p2 = $&offset_p2
alter v.xa.vb dc = $offset_a
alter v.xb.vb dc = $offset_b
alter v.xfn.vb dc = $offset_a
alter v.xc.vb dc = $offset_c
alter v.xdn.vb dc = $offset_n2
alter v.xen.vb dc = $offset_n2
alter v.xdp.vb dc = $offset_p2
alter v.xep.vb dc = $offset_p2

* settled DC and gate current
op
let ig = 1e12 * i(Vgate)
echo ig_pa = $&ig
foreach node feeda feedb feedc feedd feede feedf
  let shift = 1000 * (v($node) - v(vref))
  echo shift_mv_$node = $&shift
end

* power-up from 0 V
tran 10n 60u 0 10n
foreach node feeda feedb feedc feedd feede feedf
  meas tran level find v($node) at=50u
  meas tran late find v($node) at=60u
  let short = 1000 * (0.5 - level)
  let rate = 1000 * (late - level) / 10
  echo short_mv_$node = $&short
  echo drift_mv_per_us_$node = $&rate
end
.endc
.end
