* tc_res_array edited: the join after X2B2 lands on ab2, the b port of device A

.subckt tc_res_array aa1 ab1 ba1 bb1 aa2 ab2 ba2 bb2 vss
X1A1 aa1 ab1 vss rppd w=0.5u l=10u
X1B1 ba1 X1B_n1 vss rppd w=0.5u l=10u
X1B2 X1B_n1 X1B_n2 vss rppd w=0.5u l=10u
X1B3 X1B_n2 X1B_n3 vss rppd w=0.5u l=10u
X1B4 X1B_n3 bb1 vss rppd w=0.5u l=10u
X1DUM1 vss vss vss rppd w=0.5u l=10u
X1DUM2 vss vss vss rppd w=0.5u l=10u
X2A1 aa2 ab2 vss rppd w=1u l=10u
X2B1 ba2 X2B_n1 vss rppd w=1u l=10u
X2B2 X2B_n1 ab2 vss rppd w=1u l=10u
X2B3 X2B_n2 X2B_n3 vss rppd w=1u l=10u
X2B4 X2B_n3 bb2 vss rppd w=1u l=10u
X2DUM1 vss vss vss rppd w=1u l=10u
X2DUM2 vss vss vss rppd w=1u l=10u
.ends tc_res_array
