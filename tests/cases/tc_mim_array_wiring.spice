* tc_mim_array with the wiring capacitances that Magic extracted for it in the signoff run of its first commit, in fF

.subckt tc_mim_array a1 b1 c1 dum1 a2 b2 c2
X1B1 c1 b1 cap_cmim w=5u l=5u
X1B2 c1 b1 cap_cmim w=5u l=5u
X1B3 c1 b1 cap_cmim w=5u l=5u
X1B4 c1 b1 cap_cmim w=5u l=5u
X1A1 c1 a1 cap_cmim w=5u l=5u
X1B5 c1 b1 cap_cmim w=5u l=5u
X1B6 c1 b1 cap_cmim w=5u l=5u
X1B7 c1 b1 cap_cmim w=5u l=5u
X1B8 c1 b1 cap_cmim w=5u l=5u
X1DUM1 dum1 dum1 cap_cmim w=5u l=5u
X1DUM2 dum1 dum1 cap_cmim w=5u l=5u
X1DUM3 dum1 dum1 cap_cmim w=5u l=5u
X1DUM4 dum1 dum1 cap_cmim w=5u l=5u
X1DUM5 dum1 dum1 cap_cmim w=5u l=5u
X1DUM6 dum1 dum1 cap_cmim w=5u l=5u
X1DUM7 dum1 dum1 cap_cmim w=5u l=5u
X1DUM8 dum1 dum1 cap_cmim w=5u l=5u
X1DUM9 dum1 dum1 cap_cmim w=5u l=5u
X1DUM10 dum1 dum1 cap_cmim w=5u l=5u
X1DUM11 dum1 dum1 cap_cmim w=5u l=5u
X1DUM12 dum1 dum1 cap_cmim w=5u l=5u
X1DUM13 dum1 dum1 cap_cmim w=5u l=5u
X1DUM14 dum1 dum1 cap_cmim w=5u l=5u
X1DUM15 dum1 dum1 cap_cmim w=5u l=5u
X1DUM16 dum1 dum1 cap_cmim w=5u l=5u
X2B1 c2 b2 cap_cmim w=10u l=10u
X2B2 c2 b2 cap_cmim w=10u l=10u
X2B3 c2 b2 cap_cmim w=10u l=10u
X2B4 c2 b2 cap_cmim w=10u l=10u
X2A1 c2 a2 cap_cmim w=10u l=10u
X2B5 c2 b2 cap_cmim w=10u l=10u
X2B6 c2 b2 cap_cmim w=10u l=10u
X2B7 c2 b2 cap_cmim w=10u l=10u
X2B8 c2 b2 cap_cmim w=10u l=10u
* between a device and its common plate, counts
Cac1 a1 c1 0.8962f
Cbc1 b1 c1 7.132f
Cac2 a2 c2 1.630f
Cbc2 b2 c2 13.05f
* between the devices, to the dummy ring and to the substrate, none counts
Cab1 a1 b1 8.202f
Cad1 a1 dum1 0.4010f
Cbd1 b1 dum1 3.514f
Cab2 a2 b2 10.37f
Cas1 a1 0 0.7248f
Cbs1 b1 0 6.857f
Cas2 a2 0 1.630f
Cbs2 b2 0 17.91f
Ccd1 c1 dum1 7.224f
Ccs1 c1 0 0.8922f
Ccs2 c2 0 6.302f
Cds1 dum1 0 16.73f
.ends tc_mim_array
