* res_array: resistance ratio of both 1:4 arrays of the extracted tc_res_array, vdd/12 across every unit

* Device A of each array is one unit and device B four in series, so A gets vdd/12 (0.1 V at tt) and B
* four times as much. Every unit then carries the same current at the same field, and the model's voltage
* and self-heating terms drop out of the ratio. Bulk on ground.
Xdut aa1 ab1 ba1 bb1 aa2 ab2 ba2 bb2 0 tc_res_array
Vaa1 aa1 0 {vdd/12}
Vab1 ab1 0 0
Vba1 ba1 0 {vdd/3}
Vbb1 bb1 0 0
Vaa2 aa2 0 {vdd/12}
Vab2 ab2 0 0
Vba2 ba2 0 {vdd/3}
Vbb2 bb2 0 0

.control
set num_threads=1
op

* A unit is a few kOhm, so less than 1 uA means an open device, and the ratio would be empty or huge
if abs(i(Vaa1)) < 1e-6
  echo "res_array: device A of array 1 is open"
  quit 1
end
if abs(i(Vba1)) < 1e-6
  echo "res_array: device B of array 1 is open"
  quit 1
end
if abs(i(Vaa2)) < 1e-6
  echo "res_array: device A of array 2 is open"
  quit 1
end
if abs(i(Vba2)) < 1e-6
  echo "res_array: device B of array 2 is open"
  quit 1
end

* Current that does not come back at its own b port has found another path, so the figure would lie
if abs(i(Vaa1) + i(Vab1)) > 1e-3 * abs(i(Vaa1))
  echo "res_array: device A of array 1 leaks to another net"
  quit 1
end
if abs(i(Vba1) + i(Vbb1)) > 1e-3 * abs(i(Vba1))
  echo "res_array: device B of array 1 leaks to another net"
  quit 1
end
if abs(i(Vaa2) + i(Vab2)) > 1e-3 * abs(i(Vaa2))
  echo "res_array: device A of array 2 leaks to another net"
  quit 1
end
if abs(i(Vba2) + i(Vbb2)) > 1e-3 * abs(i(Vba2))
  echo "res_array: device B of array 2 leaks to another net"
  quit 1
end

let ra1 = (v(aa1) - v(ab1)) / abs(i(Vaa1))
let rb1 = (v(ba1) - v(bb1)) / abs(i(Vba1))
let ra2 = (v(aa2) - v(ab2)) / abs(i(Vaa2))
let rb2 = (v(ba2) - v(bb2)) / abs(i(Vba2))
let error1 = abs(rb1 / ra1 / 4 - 1) * 100
let error2 = abs(rb2 / ra2 / 4 - 1) * 100
echo "r_a_ohm = $&ra1"
echo "r_a_ohm = $&ra2"
echo "r_b_ohm = $&rb1"
echo "r_b_ohm = $&rb2"
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
.endc

.end
