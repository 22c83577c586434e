Detector study: 10/0.5 um NMOS common-source detector at 300 nA into a PMOS current source and 1 pF, with an ideal level servo
* sizing.detector puts the corner (.lib, .temp, vdd, tolerances) right after this title.
* Start values come from current balance. Replicas of the detector and the load with their drains at vdd/2
* are swept for the gate voltages that carry ibias, and both gates are set there. The level servo then only
* trims the detector gate, by at most 100 mV through a smooth limit, which keeps the operating point away
* from the false solution that an unlimited servo found here (detector gate at -3.5 V, the load current
* carried by the detector's gate and junction leakage). It is an ideal integrator with a DC gain of 1e6
* and a corner near 1 kHz at tt, and it adds no noise.

.param cload=1p ibias=300n amp=10m vbias=0.2 vload=0.7

Vdd vdd 0 {vdd}
Vref ref 0 {vdd/2}
Xdet out gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
Cload out 0 {cload}
Vload loadgate 0 {vload}
Xload out loadgate vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* level servo on the detector gate
Blevel 0 level i=1n*(v(out)-v(ref))
Clevel level 0 5.5p
Rlevel level 0 1e15 noisy=0
Bgate bias 0 v=vbias+0.1*tanh(v(level)/0.1)
Vrf gate bias dc 0 ac 1 sin(0 {amp} 2.45g)

* replicas for the start values
Vnrep nrep 0 {vdd/2}
Vngate ngate 0 0
Xnrep nrep ngate 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
Vprep prep 0 {vdd/2}
Vpgate pgate 0 0
Xprep prep pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=1

.control
set num_threads=1
set numdgt=7

* gate voltages at ibias
dc Vngate 0 0.6 1m
let replica_n = -i(Vnrep)
meas dc start_n find v(ngate) when replica_n=300n
set bias_n = "$&start_n"
dc Vpgate 0 1.32 1m
let replica_p = i(Vprep)
meas dc start_p find v(pgate) when replica_p=300n
set bias_p = "$&start_p"
alterparam vbias=$bias_n
alterparam vload=$bias_p
reset

op
echo "vout_v = $&v(out)"
echo "vgate_v = $&v(gate)"
echo "id_a = $&@n.xdet.nsg13_lv_nmos[ids]"
echo "gm_s = $&@n.xdet.nsg13_lv_nmos[gm]"
echo "gmb_s = $&@n.xdet.nsg13_lv_nmos[gmb]"
echo "gds_s = $&@n.xdet.nsg13_lv_nmos[gds]"
echo "gds_load_s = $&@n.xload.nsg13_lv_pmos[gds]"
echo "load_current_a = $&@n.xload.nsg13_lv_pmos[ids]"

* baseband response from the gate, a band between the servo and the output pole
ac dec 20 10 100meg
meas ac gain_peak max vdb(out)
let edge = gain_peak - 3
meas ac f_low when vdb(out)=edge rise=1
meas ac f_high when vdb(out)=edge fall=1
echo "gain_db = $&gain_peak"
echo "f_low_hz = $&f_low"
echo "f_high_hz = $&f_high"

* output noise, 10 points a decade so that 100 kHz is point 40 of the spectrum
noise v(out) Vrf dec 10 10 500k
echo "noise_v = $&onoise_total"
setplot previous
let density = onoise_spectrum[40]
let density_f = frequency[40]
echo "density_v_rthz = $&density"
echo "density_hz = $&density_f"

* rectified step at 10 and 5 mV, 32 points a cycle, averaged over the last 20 cycles
foreach amplitude 10m 5m
  alterparam amp=$amplitude
  reset
  tran 12.7551p 2u 0 12.7551p
  let shift = v(out) - v(out)[0]
  meas tran final avg shift from=1.9918367u to=2u
  let step_uv = final * 1e6
  echo "step_uv = $&step_uv"
end
.endc

.end
