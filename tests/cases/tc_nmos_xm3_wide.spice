* tc_nmos with XM3 drawn 2.5 % wide

.subckt tc_nmos d1 g1 s1 d2 g2 s2 d3 g3 s3 d4 g4 s4 vss
XM1 d1 g1 s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM2 d2 g2 s2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XM3 d3 g3 s3 vss sg13_lv_nmos w=2.05u l=0.5u ng=2
XM4 d4 g4 s4 vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends tc_nmos
