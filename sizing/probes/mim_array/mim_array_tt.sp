MIM array drafts of 1:8 with 5 um units at tt 27 C: parasitic share of the plate wiring, Magic's extraction
* Drafts (sizing/probes/mim_array/drafts.py): top_ring and top_bare share one TopMetal1 top plate over
* every unit and have a Metal5 bottom plate per unit joined in Metal4 under the plates, with and
* without a dummy ring. bottom shares one Metal5 bottom plate and joins its TopMetal1 top plates in
* TopMetal1, with the wire of A running out over the shared plate.
* Each draft is placed twice, once with A driven and once with B driven (1 V AC), while the common
* plate and every other port are held. The current of the common plate's source is then the
* capacitance between the driven device and the common plate alone (c_a_ff, c_b_ff). The current
* of the driven source also carries that device's capacitance to the substrate, to the other device
* and to the dummies (c_a_drive_ff, c_b_drive_ff), which a circuit with the common plate on a
* virtual ground does not see. share_*_pct is the capacitance over the kit model's units less one.

.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include extracted/mim_probe_top_ring.spice
.include extracted/mim_probe_top_bare.spice
.include extracted/mim_probe_bottom.spice

* kit model of one unit
Xunit u 0 cap_cmim w=5u l=5u
Vu u 0 dc 0 ac 1

* top_ring
X1a a1a b1a c1a 0 mim_probe_top_ring
Va1a a1a 0 dc 0 ac 1
Vb1a b1a 0 0
Vc1a c1a 0 {vdd/2}
X1b a1b b1b c1b 0 mim_probe_top_ring
Va1b a1b 0 0
Vb1b b1b 0 dc 0 ac 1
Vc1b c1b 0 {vdd/2}

* top_bare
X2a a2a b2a c2a mim_probe_top_bare
Va2a a2a 0 dc 0 ac 1
Vb2a b2a 0 0
Vc2a c2a 0 {vdd/2}
X2b a2b b2b c2b mim_probe_top_bare
Va2b a2b 0 0
Vb2b b2b 0 dc 0 ac 1
Vc2b c2b 0 {vdd/2}

* bottom
X3a a3a b3a c3a mim_probe_bottom
Va3a a3a 0 dc 0 ac 1
Vb3a b3a 0 0
Vc3a c3a 0 {vdd/2}
X3b a3b b3b c3b mim_probe_bottom
Va3b a3b 0 0
Vb3b b3b 0 dc 0 ac 1
Vc3b c3b 0 {vdd/2}

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let unit = abs(imag(i(vu))) / omega
let femto = unit * 1e15
echo "c_unit_ff = $&femto"
foreach draft 1 2 3
  let ca = abs(imag(i(vc{$draft}a))) / omega
  let cb = abs(imag(i(vc{$draft}b))) / omega
  let da = abs(imag(i(va{$draft}a))) / omega
  let db = abs(imag(i(vb{$draft}b))) / omega
  let caf = ca * 1e15
  let cbf = cb * 1e15
  let daf = da * 1e15
  let dbf = db * 1e15
  let sharea = (ca / unit - 1) * 100
  let shareb = (cb / (8 * unit) - 1) * 100
  let error = abs(cb / ca / 8 - 1) * 100
  let derror = abs(db / da / 8 - 1) * 100
  echo "draft = $draft"
  echo "c_a_ff = $&caf"
  echo "c_b_ff = $&cbf"
  echo "share_a_pct = $&sharea"
  echo "share_b_pct = $&shareb"
  echo "ratio_error_pct = $&error"
  echo "c_a_drive_ff = $&daf"
  echo "c_b_drive_ff = $&dbf"
  echo "drive_ratio_error_pct = $&derror"
end
.endc

.end
