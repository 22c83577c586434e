v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -320 60 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 1u \{vdd\})"}
C {lab_pin.sym} -320 30 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} -320 90 3 0 {name=l2 lab=0}
C {vsource.sym} -180 60 0 0 {name=Vrf value=0}
C {lab_pin.sym} -180 30 1 0 {name=l3 lab=rf}
C {lab_pin.sym} -180 90 3 0 {name=l4 lab=0}
C {wur_fe/wur_fe.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=rf}
C {lab_pin.sym} 100 60 0 1 {name=l6 lab=dout}
C {lab_pin.sym} 20 -20 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 160 3 0 {name=l8 lab=0}
C {code_shown.sym} -320 220 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1

* The block is powered up from 0 V and read 1 ms later, because ngspice finds no dependable
* operating point for it. At ss_cold the plain op reached a solution only through its transient
* fallback, with the timer not released and the settle buffers on (3.0 uA, falling to 1.6 uA within
* 20 us), and at ff_hot it failed. The chain still rings from the releases at 300 us, where vth
* trails bb2 by up to 5 mV, and by 1 ms it has settled to a fraction of a millivolt.
* Gear and the 50 ns step limit follow the sizing's power-up run, where the trapezoidal rule
* stopped at ss_cold, and here a 200 ns limit stopped on vp. The tighter reltol is needed because
* with no RF bb2 settles onto vth and the slicer switches late in the run. At 1e-4 the ss_cold run
* at 1.2 V stopped there (562 us, timestep too small on vp).
option gmin=1e-18 reltol=1e-5 method=gear
tran 10n 1m 0 50n uic

* Timer released
* With the switches still closed every shift reads near zero, so the run stops there.
meas tran supply_v find v(vdd) at=1m
meas tran release4_v find v(xdut.release4) at=1m
if release4_v < 0.5 * supply_v
  echo op: the last release has not fired by 1 ms, so the switches still hold the slow nodes
  quit 1
end

* Supply over the last 20 us
meas tran idd_avg avg i(Vdd) from=980u to=1m
meas tran idd_early avg i(Vdd) from=980u to=982u
meas tran idd_late avg i(Vdd) from=998u to=1m
let idd_ua = -1e6 * idd_avg
let idd_drift_pct = 100 * abs(idd_late - idd_early) / abs(idd_avg)
echo idd_ua = $&idd_ua
echo idd_drift_pct = $&idd_drift_pct

* Levels at the end
meas tran gate_v find v(xdut.gate) at=1m
meas tran vbd_v find v(xdut.vbd) at=1m
meas tran pos_v find v(xdut.pos) at=1m
meas tran vref_v find v(xdut.vref) at=1m
meas tran inn1_v find v(xdut.inn1) at=1m
meas tran bb1_v find v(xdut.bb1) at=1m
meas tran inn2_v find v(xdut.inn2) at=1m
meas tran bb2_v find v(xdut.bb2) at=1m
meas tran vth_v find v(xdut.vth) at=1m

* Shifts across the controlled resistors
let gate_shift_mv = 1000 * abs(gate_v - vbd_v)
let pos_shift_mv = 1000 * abs(pos_v - vref_v)
let rf1_shift_mv = 1000 * abs(bb1_v - inn1_v)
let rf2_shift_mv = 1000 * abs(bb2_v - inn2_v)
let vth_shift_mv = 1000 * abs(vth_v - bb2_v)
echo gate_shift_mv = $&gate_shift_mv
echo pos_shift_mv = $&pos_shift_mv
echo rf1_shift_mv = $&rf1_shift_mv
echo rf2_shift_mv = $&rf2_shift_mv
echo vth_shift_mv = $&vth_shift_mv

* Bias core on
* A constant-gm reference also has a state without current, where idd reads low and every shift
* small. The drop across RB is the core current times RB, about 25 to 38 mV when it conducts and
* zero when it does not.
meas tran rb_v find v(xdut.xbias.rbtop) at=1m
let bias_rb_mv = 1000 * rb_v
echo bias_rb_mv = $&bias_rb_mv

.endc
"}
