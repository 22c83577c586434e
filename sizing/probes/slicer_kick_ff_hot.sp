Slicer bias-line kick at ff_hot 85 C: a falling edge with undecoupled bias lines
* Bias-line kick at ff_hot, 85 C, 1.32 V, currents x1.31 (PTAT over RB): 200 nA tail of 0.5/1 um units at
* 10 nA, pair 4 x 1/2 um a side, mirror 0.5/10 um, inverter 2 starved by 24 PMOS and 48 NMOS units, and no
* decoupling on vbp and vbn, which come from one unit diode each. What it showed: as inverter 2 started its
* falling edge at 2.34 us, vbp fell by 27 mV and vbn rose by 17 mV through the starve devices' gate
* overlap, the tail current jumped, the first stage was pushed back up from 0.13 V to 0.26 V, and dout
* stopped at 0.90 V and went back to 1.31 V before the real edge 60 ns later (dfall 231 ns). In a
* neighbouring size (mirror 1/10 um, first switch 0.3/1 um) dout fell to 0.70 V first. The slicer therefore
* carries MIM decoupling on both lines, and the bench checks dout for a second crossing after every edge.
.lib cornerMOSlv.lib mos_ff
.temp 85
.subckt slicer inp inn out vbp vbn vdd vss
Xpa1 da inp s s sg13_lv_pmos w=1u l=2u ng=1
Xpa2 da inp s s sg13_lv_pmos w=1u l=2u ng=1
Xpa3 da inp s s sg13_lv_pmos w=1u l=2u ng=1
Xpa4 da inp s s sg13_lv_pmos w=1u l=2u ng=1
Xpb1 db inn s s sg13_lv_pmos w=1u l=2u ng=1
Xpb2 db inn s s sg13_lv_pmos w=1u l=2u ng=1
Xpb3 db inn s s sg13_lv_pmos w=1u l=2u ng=1
Xpb4 db inn s s sg13_lv_pmos w=1u l=2u ng=1
Xt1 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt2 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt3 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt4 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt5 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt6 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt7 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt8 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt9 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt10 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt11 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt12 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt13 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt14 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt15 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt16 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt17 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt18 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt19 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xt20 s vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xna1 da da vss vss sg13_lv_nmos w=0.5u l=10u ng=1
Xnb1 db da vss vss sg13_lv_nmos w=0.5u l=10u ng=1
Xs1p1 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs1p2 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs1p3 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs1p4 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs1p5 p1 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xi1p1 o1 db p1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Xi1n1 o1 db n1 vss sg13_lv_nmos w=0.15u l=1u ng=1
Xs1n1 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n2 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n3 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n4 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n5 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n6 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n7 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n8 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n9 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs1n10 n1 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2p1 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p2 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p3 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p4 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p5 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p6 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p7 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p8 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p9 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p10 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p11 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p12 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p13 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p14 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p15 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p16 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p17 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p18 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p19 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p20 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p21 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p22 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p23 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xs2p24 p2 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xi2p1 out o1 p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xi2n1 out o1 n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xs2n1 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n2 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n3 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n4 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n5 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n6 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n7 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n8 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n9 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n10 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n11 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n12 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n13 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n14 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n15 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n16 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n17 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n18 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n19 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n20 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n21 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n22 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n23 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n24 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n25 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n26 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n27 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n28 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n29 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n30 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n31 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n32 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n33 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n34 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n35 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n36 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n37 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n38 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n39 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n40 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n41 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n42 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n43 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n44 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n45 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n46 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n47 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
Xs2n48 n2 vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1
.ends slicer
Vdd vdd 0 1.32
Vddb vddb 0 1.32
Xrp vbp vbp vddb vddb sg13_lv_pmos w=0.5u l=1u ng=1
Irp vbp 0 1.3129999999999999e-08
Xrn vbn vbn 0 0 sg13_lv_nmos w=0.5u l=1u ng=1
Irn vddb vbn 1.3129999999999999e-08
Vinn inn 0 0.4
Vinp inp 0 pulse(0.39 0.41000000000000003 0.2u 1n 1n 2u 4.4u)
Xs inp inn out vbp vbn vdd 0 slicer
Cout out 0 20f
.control
set num_threads=1
op
let idd=-i(vdd)*1e9
let vdb=v(xs.db)
let vda=v(xs.da)
print idd vdb vda
tran 1n 4.4u 0 1n
meas tran tin1 when v(inp)=0.4 rise=1
meas tran tout1 when v(out)=0.66 rise=1
meas tran tin2 when v(inp)=0.4 fall=1
meas tran tout2 when v(out)=0.66 fall=1
meas tran dbhigh find v(xs.db) at=2.19u
meas tran thr find v(xs.db) when v(xs.o1)=0.66 fall=1
meas tran idd_high find i(vdd) at=2.19u
let drise=(tout1-tin1)*1e9
let dfall=(tout2-tin2)*1e9
let ih=-idd_high*1e9
print drise dfall dbhigh thr ih
.endc
.end
