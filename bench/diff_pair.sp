* diff_pair: input offset of pair 1 of the extracted tc_diff_pair, equal drain voltages

* A 1 uA tail gives each 16/1 um side an Id/gm of 32.4 mV at tt, near weak inversion. The gates sit at vcm plus and minus half
* of vid, both drains are held at vdd/2, and vos is the vid at which the drain currents are equal,
* found on a 0.1 mV sweep. It is signed: positive when side A needs the higher gate.
*
* Under samples = 40 the kit draws delvto, factuo, w and l of every extracted instance, which is
* one per finger, so each side is eight independent 2/1 um fingers. The row's max of 1.38 mV is
* delvto, sqrt(2) x 3.9 mV um / sqrt(16 um2) = 1.379 mV, and factuo, sqrt(2) x 0.005 / 4 x Id/gm
* (32.4 mV) = 0.057 mV, in quadrature. w and l are left out: each finger's 4 nm of 2 um and 2 nm of
* 1 um give 0.043 and 0.002 mV on the kit model (sizing/probes/pair_terms_tt.sp), which moves the
* sum by 0.05%. tests/test_diff_pair_bench.py holds the row to this sum.
.param itail=1u
.param vcm=0.4

Xdut da1 db1 ga1 gb1 s1 0 da2 db2 ga2 gb2 s2 vdd tc_diff_pair
Vdd vdd 0 {vdd}

* pair 1
Vda da1 0 {vdd/2}
Vdb db1 0 {vdd/2}
Itail s1 0 {itail}
Vcm cm 0 {vcm}
Vid vid 0 0
Ega ga1 cm vid 0 0.5
Egb gb1 cm vid 0 -0.5

* pair 2 off, every terminal on vdd
Vda2 da2 vdd 0
Vdb2 db2 vdd 0
Vga2 ga2 vdd 0
Vgb2 gb2 vdd 0
Vs2 s2 vdd 0

.control
set num_threads=1
dc Vid -60m 60m 0.1m
let split = i(Vdb) - i(Vda)
let last = length(split) - 1

* A side that is missing or cut off never reaches balance within the sweep, so the run stops
if split[0] * split[last] >= 0
  echo "diff_pair: the drain currents of pair 1 never balance within vid of -60 to 60 mV"
  quit 1
end
if split[0] >= 0
  echo "diff_pair: side A of pair 1 falls as its own gate rises, so its drains or gates are swapped"
  quit 1
end

meas dc balance when split=0
let vos = balance * 1000
let nano = @Itail[dc] * 1e9
echo "itail_na = $&nano"
echo "vos_mv = $&vos"
.endc

.end
