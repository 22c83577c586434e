Detector study: 10/0.5 um NMOS source follower at 300 nA into 1 pF, op, ac, noise and two transients at 2.45 GHz
* sizing.detector puts the corner (.lib, .temp, vdd, tolerances) right after this title.
* The sink gate sits on an ideal integrator of the sink current error, limited to the rails, so the sink
* carries ibias at DC and acts as a plain transistor above 0.01 Hz. Its shot noise stays in the result,
* and the servo adds none.

.param vbd=0.7 cload=1p ibias=300n amp=10m

Vdd vdd 0 {vdd}
Vbd bias 0 {vbd}
Vrf gate bias dc 0 ac 1 sin(0 {amp} 2.45g)
Xdet vdd gate out 0 sg13_lv_nmos w=10u l=0.5u ng=1
Cload out 0 {cload}

* sink and its current servo
Vsense out sink 0
Xsink sink sinkgate 0 0 sg13_lv_nmos w=2u l=4u ng=1
Bservo servo 0 i=1m*(i(Vsense)-ibias)
Cservo servo 0 100n
Rservo servo 0 1e15 noisy=0
Bsink sinkgate 0 v=max(0, min(v(servo), vdd))
.nodeset v(servo)=0.5

.control
set num_threads=1
set numdgt=7

op
echo "vout_v = $&v(out)"
echo "vgate_v = $&v(gate)"
echo "id_a = $&@n.xdet.nsg13_lv_nmos[ids]"
echo "gm_s = $&@n.xdet.nsg13_lv_nmos[gm]"
echo "gmb_s = $&@n.xdet.nsg13_lv_nmos[gmb]"
echo "gds_s = $&@n.xdet.nsg13_lv_nmos[gds]"
echo "gds_load_s = $&@n.xsink.nsg13_lv_nmos[gds]"
echo "load_current_a = $&i(Vsense)"

* baseband response from the gate
ac dec 20 10 100meg
meas ac gain_peak max vdb(out)
let edge = gain_peak - 3
meas ac f_high when vdb(out)=edge fall=1
echo "gain_db = $&gain_peak"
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
