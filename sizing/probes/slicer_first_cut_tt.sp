Slicer first cut at tt 27 C: delay at 10 mV overdrive into 20 fF
* First cut at tt, before any sizing: 100 nA tail (four 1/2 um PMOS units at 25 nA), pair 2 x 2/2 um a side,
* mirror 2 x 2/4 um, both inverters starved by equal PMOS and NMOS currents. bb2 steps 10 mV either side
* of vth at 0.5 V. What it showed: the first stage rose from 0.044 V to only 0.537 V in 2 us, the first
* inverter's switching point sat higher (equal starve currents leave it undefined), so dout never
* switched. The first inverter's threshold must be set by its NMOS switch against a smaller PMOS starve
* current, and the first stage needs more current and less capacitance on its output.
.lib cornerMOSlv.lib mos_tt
.temp 27
.subckt slicer inp inn out vbp vbn vdd vss
Xpa1 da inp s s sg13_lv_pmos w=2u l=2u ng=1
Xpa2 da inp s s sg13_lv_pmos w=2u l=2u ng=1
Xpb1 db inn s s sg13_lv_pmos w=2u l=2u ng=1
Xpb2 db inn s s sg13_lv_pmos w=2u l=2u ng=1
Xt1 s vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xt2 s vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xt3 s vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xt4 s vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xna1 da da vss vss sg13_lv_nmos w=2u l=4u ng=1
Xna2 da da vss vss sg13_lv_nmos w=2u l=4u ng=1
Xnb1 db da vss vss sg13_lv_nmos w=2u l=4u ng=1
Xnb2 db da vss vss sg13_lv_nmos w=2u l=4u ng=1
Xs1p1 p1 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xs1p2 p1 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xi1p1 o1 db p1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xi1n1 o1 db n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xs1n1 n1 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs1n2 n1 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs2p1 p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xs2p2 p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xs2p3 p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xs2p4 p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xs2p5 p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xs2p6 p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xs2p7 p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xs2p8 p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
Xi2p1 out o1 p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xi2n1 out o1 n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xs2n1 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs2n2 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs2n3 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs2n4 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs2n5 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs2n6 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs2n7 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
Xs2n8 n2 vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
.ends slicer
Vdd vdd 0 1.2
Vddb vddb 0 1.2
Xrp vbp vbp vddb vddb sg13_lv_pmos w=1u l=2u ng=1
Irp vbp 0 2.5e-08
Xrn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1
Irn vddb vbn 2.5e-08
Vinn inn 0 0.5
Vinp inp 0 pulse(0.49 0.51 0.2u 1n 1n 2u 4.4u)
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
meas tran tin1 when v(inp)=0.5 rise=1
meas tran tout1 when v(out)=0.6 rise=1
meas tran tin2 when v(inp)=0.5 fall=1
meas tran tout2 when v(out)=0.6 fall=1
meas tran dbhigh find v(xs.db) at=2.19u
meas tran thr find v(xs.db) when v(xs.o1)=0.6 fall=1
meas tran idd_high find i(vdd) at=2.19u
let drise=(tout1-tin1)*1e9
let dfall=(tout2-tin2)*1e9
let ih=-idd_high*1e9
print drise dfall dbhigh thr ih
.endc
.end
