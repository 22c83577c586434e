* tc_diff_pair stand-in with the ports and units of the specified cell, for probes without its layout

.subckt tc_diff_pair da1 db1 ga1 gb1 s1 vss da2 db2 ga2 gb2 s2 vnw
* pair 1, rows ABBA and BAAB
XA1 da1 ga1 s1 vss sg13_lv_nmos w=4u l=1u ng=2
XB1 db1 gb1 s1 vss sg13_lv_nmos w=4u l=1u ng=2
XB2 db1 gb1 s1 vss sg13_lv_nmos w=4u l=1u ng=2
XA2 da1 ga1 s1 vss sg13_lv_nmos w=4u l=1u ng=2
XB3 db1 gb1 s1 vss sg13_lv_nmos w=4u l=1u ng=2
XA3 da1 ga1 s1 vss sg13_lv_nmos w=4u l=1u ng=2
XA4 da1 ga1 s1 vss sg13_lv_nmos w=4u l=1u ng=2
XB4 db1 gb1 s1 vss sg13_lv_nmos w=4u l=1u ng=2
XD1 s1 s1 s1 vss sg13_lv_nmos w=2u l=1u ng=1
XD2 s1 s1 s1 vss sg13_lv_nmos w=2u l=1u ng=1
XD3 s1 s1 s1 vss sg13_lv_nmos w=2u l=1u ng=1
XD4 s1 s1 s1 vss sg13_lv_nmos w=2u l=1u ng=1
* pair 2, row ABBA
XA5 da2 ga2 s2 vnw sg13_lv_pmos w=2u l=0.5u ng=2
XB5 db2 gb2 s2 vnw sg13_lv_pmos w=2u l=0.5u ng=2
XB6 db2 gb2 s2 vnw sg13_lv_pmos w=2u l=0.5u ng=2
XA6 da2 ga2 s2 vnw sg13_lv_pmos w=2u l=0.5u ng=2
XD5 s2 s2 s2 vnw sg13_lv_pmos w=1u l=0.5u ng=1
XD6 s2 s2 s2 vnw sg13_lv_pmos w=1u l=0.5u ng=1
.ends tc_diff_pair
