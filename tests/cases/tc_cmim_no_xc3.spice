* tc_cmim with XC3 missing

.subckt tc_cmim top1 bottom1 top2 bottom2 top3 bottom3
XC1 top1 bottom1 cap_cmim w=1.14u l=1.145u
XC2 top2 bottom2 cap_cmim w=10u l=10u
.ends tc_cmim
