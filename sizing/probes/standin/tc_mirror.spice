* tc_mirror stand-in with the ports and units of the specified cell, for probes without its layout

.subckt tc_mirror dref1 dout1 vss dref2 dout2 vdd
XN1 dref1 dref1 vss vss sg13_lv_nmos w=2u l=2u ng=2
XN2 dout1 dref1 vss vss sg13_lv_nmos w=2u l=2u ng=2
XN3 dout1 dref1 vss vss sg13_lv_nmos w=2u l=2u ng=2
XN4 dout1 dref1 vss vss sg13_lv_nmos w=2u l=2u ng=2
XN5 dout1 dref1 vss vss sg13_lv_nmos w=2u l=2u ng=2
XND1 vss vss vss vss sg13_lv_nmos w=1u l=2u ng=1
XND2 vss vss vss vss sg13_lv_nmos w=1u l=2u ng=1
XP1 dref2 dref2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XP2 dout2 dref2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XP3 dout2 dref2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XP4 dout2 dref2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XP5 dout2 dref2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2
XPD1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XPD2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=2u ng=1
.ends tc_mirror
