* tc_cmim with the least capacitor XC1 just over its row's 1.05 (l 1.21 um for 1.145)

.subckt tc_cmim top1 bottom1 top2 bottom2 top3 bottom3
XC1 top1 bottom1 cap_cmim w=1.14u l=1.21u
XC2 top2 bottom2 cap_cmim w=10u l=10u
XC3 top3 bottom3 cap_cmim w=2u l=20u
.ends tc_cmim
