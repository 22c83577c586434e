Common-source detector with an unlimited level servo, tt 27 C: the false operating point
* The level servo is an ideal integrator of v(out) - vdd/2 driving the detector gate through a unity VCVS,
* with a node set 0.27 V above the gate bias that carries 300 nA (0.134 V). The operating point settles with
* the gate at -3.5 V, no channel current and the load current flowing through the detector's leakage.
* With the node set at 0.134 V the same deck finds the right point, so the study deck takes both gates
* from replicas at current balance and limits what the servo can add.

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

Vdd vdd 0 {vdd}
Vref ref 0 {vdd/2}
Xdet out gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
Cload out 0 1p

* level servo, unlimited
Blevel 0 level i=v(out)-v(ref)
Clevel level 0 5m
Egate gate 0 level 0 1
.nodeset v(level)=0.4

* load on an ideal current servo
Vsense load out 0
Xload load loadgate vdd vdd sg13_lv_pmos w=2u l=4u ng=1
Bservo 0 servo i=i(Vsense)-300n
Cservo servo 0 100u
Eload loadgate 0 servo 0 1
.nodeset v(servo)=0.7

.control
set num_threads=1
op
echo "vout_v = $&v(out)"
echo "vgate_v = $&v(gate)"
echo "channel_current_a = $&@n.xdet.nsg13_lv_nmos[ids]"
echo "load_current_a = $&i(Vsense)"
.endc

.end
