* tc_cmim with XC2 3% too small (l 9.7 um for 10) and XC3 3% too large (l 20.6 um for 20)

.subckt tc_cmim top1 bottom1 top2 bottom2 top3 bottom3
XC1 top1 bottom1 cap_cmim w=1.14u l=1.145u
XC2 top2 bottom2 cap_cmim w=10u l=9.7u
XC3 top3 bottom3 cap_cmim w=2u l=20.6u
.ends tc_cmim
