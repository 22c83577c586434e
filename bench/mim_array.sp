* mim_array: C_B over 8 C_A of both 1:8 arrays of the extracted tc_mim_array

* The cell is placed twice. In the first copy the A plates carry a 1 V AC source and every other
* port is held, in the second the B plates do. Each common top plate is held at vdd/2 by its own
* source, and the current of that source gives the capacitance between the driven device and the
* common plate alone: the MIMs, the sheet over the device's bottom plates and over the gaps, and its
* Metal4 strips and Metal3 bus as far as they see the sheet. The capacitance of a driven plate to the
* substrate, to the other device and to the dummy ring flows through other sources and does not
* count, because in a circuit the common plate is the summing node (a virtual ground) and only
* charge that reaches it sets the ratio. The dummy ring of array 1 has both plates on dum1, held at 0 V.
* The arrays stand 10 um apart, beyond Magic's coupling halo, so nothing couples one to the other.

* A driven
Xa a1a b1a c1a dum1a a2a b2a c2a tc_mim_array
Va1a a1a 0 dc 0 ac 1
Va2a a2a 0 dc 0 ac 1
Vb1a b1a 0 0
Vb2a b2a 0 0
Vc1a c1a 0 {vdd/2}
Vc2a c2a 0 {vdd/2}
Vd1a dum1a 0 0

* B driven
Xb a1b b1b c1b dum1b a2b b2b c2b tc_mim_array
Va1b a1b 0 0
Va2b a2b 0 0
Vb1b b1b 0 dc 0 ac 1
Vb2b b2b 0 dc 0 ac 1
Vc1b c1b 0 {vdd/2}
Vc2b c2b 0 {vdd/2}
Vd1b dum1b 0 0

* kit model of one unit of each array, to count the units
XU1 u1 0 cap_cmim w=5u l=5u
XU2 u2 0 cap_cmim w=10u l=10u
Vu1 u1 0 dc 0 ac 1
Vu2 u2 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let unit1 = abs(imag(i(vu1))) / omega
let unit2 = abs(imag(i(vu2))) / omega
let a1 = abs(imag(i(vc1a))) / omega
let b1 = abs(imag(i(vc1b))) / omega
let a2 = abs(imag(i(vc2a))) / omega
let b2 = abs(imag(i(vc2b))) / omega

* A missing unit or an open bus takes a whole unit or more off its device, so both stop the run.
let units_a1 = a1 / unit1
let units_b1 = b1 / unit1
let units_a2 = a2 / unit2
let units_b2 = b2 / unit2
if abs(units_a1 - 1) > 0.5
  echo "mim_array: array 1 has $&units_a1 units of A, not 1; a unit is missing or its plate is open"
  quit 1
end
if abs(units_b1 - 8) > 0.5
  echo "mim_array: array 1 has $&units_b1 units of B, not 8; a unit is missing or its plate is open"
  quit 1
end
if abs(units_a2 - 1) > 0.5
  echo "mim_array: array 2 has $&units_a2 units of A, not 1; a unit is missing or its plate is open"
  quit 1
end
if abs(units_b2 - 8) > 0.5
  echo "mim_array: array 2 has $&units_b2 units of B, not 8; a unit is missing or its plate is open"
  quit 1
end

let error1 = abs(b1 / a1 / 8 - 1) * 100
let error2 = abs(b2 / a2 / 8 - 1) * 100
let femto_a1 = a1 * 1e15
let femto_b1 = b1 * 1e15
let femto_a2 = a2 * 1e15
let femto_b2 = b2 * 1e15
echo "c_a_ff = $&femto_a1"
echo "c_a_ff = $&femto_a2"
echo "c_b_ff = $&femto_b1"
echo "c_b_ff = $&femto_b2"
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
.endc

.end
