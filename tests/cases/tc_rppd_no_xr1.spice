* tc_rppd as written by bellow.testcells, edited: XR1 removed

.subckt tc_rppd a1 b1 a2 b2 a3 b3 a4 b4 vss
XR2 a2 b2 vss rppd w=0.5u l=20u
XR3_1 a3 XR3_n1 vss rppd w=0.5u l=10u
XR3_2 XR3_n1 XR3_n2 vss rppd w=0.5u l=10u
XR3_3 XR3_n2 XR3_n3 vss rppd w=0.5u l=10u
XR3_4 XR3_n3 b3 vss rppd w=0.5u l=10u
XR4_1 a4 XR4_n1 vss rppd w=1u l=4u
XR4_2 XR4_n1 XR4_n2 vss rppd w=1u l=4u
XR4_3 XR4_n2 b4 vss rppd w=1u l=4u
.ends tc_rppd
