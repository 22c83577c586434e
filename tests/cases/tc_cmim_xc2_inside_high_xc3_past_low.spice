* tc_cmim with XC2 4.5% large, inside the row's 1.05 (l 10.45 um for 10), and XC3 just under its 0.98 (l 19.55 um for 20)

.subckt tc_cmim top1 bottom1 top2 bottom2 top3 bottom3
XC1 top1 bottom1 cap_cmim w=1.14u l=1.145u
XC2 top2 bottom2 cap_cmim w=10u l=10.45u
XC3 top3 bottom3 cap_cmim w=2u l=19.55u
.ends tc_cmim
