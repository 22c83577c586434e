* tc_cmim with wiring capacitances as an extraction would add them, each to a known share of its capacitor

.subckt tc_cmim top1 bottom1 top2 bottom2 top3 bottom3
XC1 top1 bottom1 cap_cmim w=1.14u l=1.145u
XC2 top2 bottom2 cap_cmim w=10u l=10u
XC3 top3 bottom3 cap_cmim w=2u l=20u
* top plate to substrate, counts
Csub1 top1 0 0.2f
* top plate to bottom plate, counts
Cplates2 top2 bottom2 1.516f
* bottom plate to substrate and top plate to top plate, neither counts
Csub3 bottom3 0 5f
Ctops top2 top3 1f
.ends tc_cmim
