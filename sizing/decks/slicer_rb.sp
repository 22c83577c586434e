Bias resistor stand-in: a 0.5/675 um rppd (1350 squares, about 350 kOhm) with 0.1 V across it
* sizing.slicer puts the corner's cornerRES.lib section and .temp right after this title. The PTAT
* reference scales as T/RB, so the ratio of this resistance to its tt value scales every current.

XRB top 0 0 rppd w=0.5u l=675u
Vrb top 0 0.1

.control
set num_threads=1
set numdgt=7
op
let rb = -v(top) / i(Vrb)
echo "rb_ohm = $&rb"
.endc

.end
