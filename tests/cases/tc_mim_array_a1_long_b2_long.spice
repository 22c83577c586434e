* tc_mim_array edited: the A unit of array 1 2% longer (l=5.1u), the B units of array 2 2% longer (l=10.2u)

.subckt tc_mim_array a1 b1 c1 dum1 a2 b2 c2
X1B1 c1 b1 cap_cmim w=5u l=5u
X1B2 c1 b1 cap_cmim w=5u l=5u
X1B3 c1 b1 cap_cmim w=5u l=5u
X1B4 c1 b1 cap_cmim w=5u l=5u
X1A1 c1 a1 cap_cmim w=5u l=5.1u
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
X2B1 c2 b2 cap_cmim w=10u l=10.2u
X2B2 c2 b2 cap_cmim w=10u l=10.2u
X2B3 c2 b2 cap_cmim w=10u l=10.2u
X2B4 c2 b2 cap_cmim w=10u l=10.2u
X2A1 c2 a2 cap_cmim w=10u l=10u
X2B5 c2 b2 cap_cmim w=10u l=10.2u
X2B6 c2 b2 cap_cmim w=10u l=10.2u
X2B7 c2 b2 cap_cmim w=10u l=10.2u
X2B8 c2 b2 cap_cmim w=10u l=10.2u
.ends tc_mim_array
