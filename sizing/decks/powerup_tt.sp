Power-up at tt: bias block, timer, settle buffers and bypasses from a 1 us ramp of vdd
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* Ideal: the supply, and zero-volt sources that sense the timer's and the buffers' supply.
Vdd vdd 0 dc 1.2 pwl(0 0 1e-06 1.2)
Vtimer vdd vddtimer 0
Vbuffers vdd vddbuffers 0
* bias block
* core
Xpa1 vp vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpb1 sensed vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpa2 vp vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpb2 sensed vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Vcore sensed vc 0
Xc1 vc vc vn 0 sg13_lv_nmos w=2u l=1u ng=1
Xc2 vp vc drain2 0 sg13_lv_nmos w=2u l=1u ng=1
Xn1 vn vn 0 0 sg13_lv_nmos w=4u l=4u ng=1
Xn2_1 drain2 vn rbtop 0 sg13_lv_nmos w=4u l=4u ng=1
Xn2_2 drain2 vn rbtop 0 sg13_lv_nmos w=4u l=4u ng=1
Xn2_3 drain2 vn rbtop 0 sg13_lv_nmos w=4u l=4u ng=1
Xrb1 rbtop rb1 0 rppd w=0.5u l=25u
Xrb2 rb1 rb2 0 rppd w=0.5u l=25u
Xrb3 rb2 rb3 0 rppd w=0.5u l=25u
Xrb4 rb3 rb4 0 rppd w=0.5u l=25u
Xrb5 rb4 rb5 0 rppd w=0.5u l=25u
Xrb6 rb5 rb6 0 rppd w=0.5u l=25u
Xrb7 rb6 rb7 0 rppd w=0.5u l=25u
Xrb8 rb7 rb8 0 rppd w=0.5u l=25u
Xrb9 rb8 rb9 0 rppd w=0.5u l=25u
Xrb10 rb9 rb10 0 rppd w=0.5u l=25u
Xrb11 rb10 rb11 0 rppd w=0.5u l=25u
Xrb12 rb11 rb12 0 rppd w=0.5u l=25u
Xrb13 rb12 rb13 0 rppd w=0.5u l=25u
Xrb14 rb13 rb14 0 rppd w=0.5u l=25u
Xrb15 rb14 rb15 0 rppd w=0.5u l=25u
Xrb16 rb15 rb16 0 rppd w=0.5u l=25u
Xrb17 rb16 rb17 0 rppd w=0.5u l=25u
Xrb18 rb17 rb18 0 rppd w=0.5u l=25u
Xrb19 rb18 rb19 0 rppd w=0.5u l=25u
Xrb20 rb19 rb20 0 rppd w=0.5u l=25u
Xrb21 rb20 rb21 0 rppd w=0.5u l=25u
Xrb22 rb21 rb22 0 rppd w=0.5u l=25u
Xrb23 rb22 rb23 0 rppd w=0.5u l=25u
Xrb24 rb23 rb24 0 rppd w=0.5u l=25u
Xrb25 rb24 rb25 0 rppd w=0.5u l=25u
Xrb26 rb25 rb26 0 rppd w=0.5u l=25u
Xrb27 rb26 0 0 rppd w=0.5u l=25u
* start-up
Vstart vdd startsrc 0
Xstart vn hold startsrc vdd sg13_lv_pmos w=0.15u l=10u ng=1
Xstartvp 0 hold vp vdd sg13_lv_pmos w=1u l=1u ng=1
Xrelease hold vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xhold hold 0 cap_cmim w=5.11u l=5.11u
* replicas
Xpref vref vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnref1 vref vref nref_1 0 sg13_lv_nmos w=0.25u l=20u ng=1
Xnref2 nref_1 vref 0 0 sg13_lv_nmos w=0.25u l=20u ng=1
Xpbd vbd vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpdiode1 0 0 vbd vbd sg13_lv_pmos w=0.15u l=20u ng=1
* timer stage 1
Xsource1 ramp1 vp vddtimer vddtimer sg13_lv_pmos w=0.3u l=3.6u ng=1
Xramp1_1 ramp1 0 cap_cmim w=5.11u l=5.11u
Xramp1_2 ramp1 0 cap_cmim w=5.11u l=5.11u
Xschmitt1p1 schmitt1pm ramp1 vddtimer vddtimer sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt1p2 hold1 ramp1 schmitt1pm vddtimer sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt1p3 0 hold1 schmitt1pm vddtimer sg13_lv_pmos w=0.15u l=2u ng=1
Xschmitt1starven schmitt1bottom vn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Xschmitt1n1 schmitt1nm ramp1 schmitt1bottom 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt1n2 hold1 ramp1 schmitt1nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt1n3 vddtimer hold1 schmitt1n3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt1n3b schmitt1n3mid hold1 schmitt1nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter1p release1 hold1 vddtimer vddtimer sg13_lv_pmos w=0.3u l=0.5u ng=1
Xinverter1n release1 hold1 inverter1mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter1nb inverter1mid hold1 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
* timer stage 2
Xsource2 ramp2 vp vddtimer vddtimer sg13_lv_pmos w=0.3u l=3.6u ng=1
Xreset2 ramp2 hold1 resetmid2 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xresetb2 resetmid2 hold1 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xramp2_1 ramp2 0 cap_cmim w=5.11u l=5.11u
Xschmitt2p1 schmitt2pm ramp2 vddtimer vddtimer sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt2p2 hold2 ramp2 schmitt2pm vddtimer sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt2p3 0 hold2 schmitt2pm vddtimer sg13_lv_pmos w=0.15u l=2u ng=1
Xschmitt2starven schmitt2bottom vn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Xschmitt2n1 schmitt2nm ramp2 schmitt2bottom 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt2n2 hold2 ramp2 schmitt2nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt2n3 vddtimer hold2 schmitt2n3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt2n3b schmitt2n3mid hold2 schmitt2nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter2p release2 hold2 vddtimer vddtimer sg13_lv_pmos w=0.3u l=0.5u ng=1
Xinverter2n release2 hold2 inverter2mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter2nb inverter2mid hold2 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
* timer stage 3
Xsource3 ramp3 vp vddtimer vddtimer sg13_lv_pmos w=0.3u l=3.6u ng=1
Xreset3 ramp3 hold2 resetmid3 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xresetb3 resetmid3 hold2 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xramp3_1 ramp3 0 cap_cmim w=5.11u l=5.11u
Xschmitt3p1 schmitt3pm ramp3 vddtimer vddtimer sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt3p2 hold3 ramp3 schmitt3pm vddtimer sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt3p3 0 hold3 schmitt3pm vddtimer sg13_lv_pmos w=0.15u l=2u ng=1
Xschmitt3starven schmitt3bottom vn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Xschmitt3n1 schmitt3nm ramp3 schmitt3bottom 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt3n2 hold3 ramp3 schmitt3nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt3n3 vddtimer hold3 schmitt3n3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt3n3b schmitt3n3mid hold3 schmitt3nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter3p release3 hold3 vddtimer vddtimer sg13_lv_pmos w=0.3u l=0.5u ng=1
Xinverter3n release3 hold3 inverter3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter3nb inverter3mid hold3 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
* timer stage 4
Xsource4 ramp4 vp vddtimer vddtimer sg13_lv_pmos w=0.3u l=3.6u ng=1
Xreset4 ramp4 hold3 resetmid4 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xresetb4 resetmid4 hold3 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xramp4_1 ramp4 0 cap_cmim w=5.11u l=5.11u
Xschmitt4p1 schmitt4pm ramp4 vddtimer vddtimer sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt4p2 hold4 ramp4 schmitt4pm vddtimer sg13_lv_pmos w=0.15u l=1u ng=1
Xschmitt4p3 0 hold4 schmitt4pm vddtimer sg13_lv_pmos w=0.15u l=2u ng=1
Xschmitt4starven schmitt4bottom vn 0 0 sg13_lv_nmos w=1u l=4u ng=1
Xschmitt4n1 schmitt4nm ramp4 schmitt4bottom 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt4n2 hold4 ramp4 schmitt4nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt4n3 vddtimer hold4 schmitt4n3mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xschmitt4n3b schmitt4n3mid hold4 schmitt4nm 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter4p release4 hold4 vddtimer vddtimer sg13_lv_pmos w=0.3u l=0.5u ng=1
Xinverter4n release4 hold4 inverter4mid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xinverter4nb inverter4mid hold4 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
* settle buffers, off at the first release
Xlateap lateamid hold1 vddbuffers vddbuffers sg13_lv_pmos w=0.15u l=1u ng=1
Xlateapb latebar hold1 lateamid vddbuffers sg13_lv_pmos w=0.15u l=1u ng=1
Xlatean latebar hold1 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1
Xlatebp bufferenable latebar vddbuffers vddbuffers sg13_lv_pmos w=0.3u l=0.5u ng=1
Xlatebn bufferenable latebar latebmid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xlatebnb latebmid latebar 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xbufrefsample vref hold1 bufrefin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbufrefpark bufrefin bufferenable vddbuffers vddbuffers sg13_lv_pmos w=0.15u l=0.13u ng=1
Xbufrefenablep bufrefoff bufferenable vddbuffers vddbuffers sg13_lv_pmos w=0.3u l=0.5u ng=1
Xbufrefenablen bufrefoff bufferenable bufrefenablemid 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xbufrefenablenb bufrefenablemid bufferenable 0 0 sg13_lv_nmos w=0.15u l=1u ng=1
Xbufreftail1 bufreffeed vp vddbuffers vddbuffers sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail2 bufreffeed vp vddbuffers vddbuffers sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail3 bufreffeed vp vddbuffers vddbuffers sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail4 bufreffeed vp vddbuffers vddbuffers sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail5 bufreffeed vp vddbuffers vddbuffers sg13_lv_pmos w=2u l=1u ng=1
Xbufreftail6 bufreffeed vp vddbuffers vddbuffers sg13_lv_pmos w=2u l=1u ng=1
Xbufrefswitch bufrefcommon bufrefoff bufreffeed vddbuffers sg13_lv_pmos w=1u l=0.13u ng=1
Xbufrefa bufrefmirror bufrefin bufrefcommon bufrefcommon sg13_lv_pmos w=2u l=4u ng=1
Xbufrefb vrefbuffered vrefbuffered bufrefcommon bufrefcommon sg13_lv_pmos w=2u l=4u ng=1
Xbufrefm bufrefmirror bufrefmirror 0 0 sg13_lv_nmos w=1u l=8u ng=1
Xbufrefo vrefbuffered bufrefmirror 0 0 sg13_lv_nmos w=1u l=8u ng=1
Xbufbdsample vbd hold1 bufbdin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbufbdsamplep vbd release1 bufbdin vddbuffers sg13_lv_pmos w=0.15u l=0.13u ng=1
Xbufbdpark bufbdin latebar 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xbufbdtail1 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail2 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail3 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail4 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail5 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdtail6 bufbdfeed vn 0 0 sg13_lv_nmos w=4u l=1u ng=1
Xbufbdswitch bufbdcommon bufferenable bufbdfeed 0 sg13_lv_nmos w=0.3u l=4u ng=1
Xbufbda bufbdmirror bufbdin bufbdcommon 0 sg13_lv_nmos w=4u l=4u ng=1
Xbufbdb vbdbuffered vbdbuffered bufbdcommon 0 sg13_lv_nmos w=4u l=4u ng=1
Xbufbdm bufbdmirror bufbdmirror vddbuffers vddbuffers sg13_lv_pmos w=1u l=4u ng=1
Xbufbdo vbdbuffered bufbdmirror vddbuffers vddbuffers sg13_lv_pmos w=1u l=4u ng=1
* bypasses
Xswrgn vbdbuffered hold1 gate 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswrgp vbdbuffered release1 gate vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Xswfeedn vrefbuffered hold1 pos 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswrf1n inn1 hold2 bb1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswrf2n inn2 hold3 bb2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xswrthn bb2 hold4 vth 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
* loads
Xccc_1 gate 0 cap_cmim w=20.5u l=20.5u
Xccfeed_1 pos 0 cap_cmim w=22.5u l=22.5u
Xccin1_1 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_2 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_3 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_4 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_5 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_6 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_7 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_8 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_9 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_10 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_11 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_12 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_13 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_14 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_15 0 inn1 cap_cmim w=5.11u l=5.11u
Xccin1_16 0 inn1 cap_cmim w=5.11u l=5.11u
Xccf1_1 bb1 inn1 cap_cmim w=5.11u l=5.11u
Xccin2_1 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_2 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_3 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_4 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_5 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_6 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_7 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_8 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_9 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_10 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_11 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_12 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_13 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccin2_14 bb1 inn2 cap_cmim w=1.8u l=1.8u
Xccf2_1 bb2 inn2 cap_cmim w=1.8u l=1.8u
Xccth_1 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_2 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_3 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_4 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_5 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_6 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_7 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_8 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_9 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_10 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_11 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_12 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_13 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_14 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_15 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_16 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_17 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_18 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_19 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_20 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_21 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_22 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_23 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_24 vth 0 cap_cmim w=5.11u l=5.11u
Xccth_25 vth 0 cap_cmim w=5.11u l=5.11u
.control
set num_threads=1
save all @n.xsource2.nsg13_lv_pmos[ids] @n.xsource3.nsg13_lv_pmos[ids] @n.xsource4.nsg13_lv_pmos[ids]
tran 1e-08 4.5e-05 0 1e-08 uic
meas tran t90 when v(vdd)=1.08 rise=1
echo "t90_s = $&t90"
meas tran rise1 when v(release1)=0.6 rise=1 from=$&t90
echo "release1_s = $&rise1"
let after1 = time gt (rise1 + 100n)
let low1 = vecmin(v(release1) + 10 * (1 - after1))
let high1 = vecmax(v(hold1) - 10 * (1 - after1))
echo "release1_low_after_v = $&low1"
echo "hold1_high_after_v = $&high1"
let early1 = (time ge t90) * (time lt (rise1 - 100n))
let early_high1 = vecmax(v(release1) * early1)
let early_low1 = vecmin(v(hold1) + 10 * (1 - early1))
echo "release1_high_before_v = $&early_high1"
echo "hold1_low_before_v = $&early_low1"
meas tran rise2 when v(release2)=0.6 rise=1 from=$&t90
echo "release2_s = $&rise2"
let after2 = time gt (rise2 + 100n)
let low2 = vecmin(v(release2) + 10 * (1 - after2))
let high2 = vecmax(v(hold2) - 10 * (1 - after2))
echo "release2_low_after_v = $&low2"
echo "hold2_high_after_v = $&high2"
let early2 = (time ge t90) * (time lt (rise2 - 100n))
let early_high2 = vecmax(v(release2) * early2)
let early_low2 = vecmin(v(hold2) + 10 * (1 - early2))
echo "release2_high_before_v = $&early_high2"
echo "hold2_low_before_v = $&early_low2"
meas tran rise3 when v(release3)=0.6 rise=1 from=$&t90
echo "release3_s = $&rise3"
let after3 = time gt (rise3 + 100n)
let low3 = vecmin(v(release3) + 10 * (1 - after3))
let high3 = vecmax(v(hold3) - 10 * (1 - after3))
echo "release3_low_after_v = $&low3"
echo "hold3_high_after_v = $&high3"
let early3 = (time ge t90) * (time lt (rise3 - 100n))
let early_high3 = vecmax(v(release3) * early3)
let early_low3 = vecmin(v(hold3) + 10 * (1 - early3))
echo "release3_high_before_v = $&early_high3"
echo "hold3_low_before_v = $&early_low3"
meas tran rise4 when v(release4)=0.6 rise=1 from=$&t90
echo "release4_s = $&rise4"
let after4 = time gt (rise4 + 100n)
let low4 = vecmin(v(release4) + 10 * (1 - after4))
let high4 = vecmax(v(hold4) - 10 * (1 - after4))
echo "release4_low_after_v = $&low4"
echo "hold4_high_after_v = $&high4"
let early4 = (time ge t90) * (time lt (rise4 - 100n))
let early_high4 = vecmax(v(release4) * early4)
let early_low4 = vecmin(v(hold4) + 10 * (1 - early4))
echo "release4_high_before_v = $&early_high4"
echo "hold4_low_before_v = $&early_low4"
meas tran threshold2 find v(ramp2) at=$&rise2
echo "threshold2_v = $&threshold2"
meas tran start2 when v(ramp2)=0.05 rise=1 from=$&rise1
echo "start2_s = $&start2"
let charging2 = (time gt start2) * (time lt rise2)
let source2 = abs(mean(@n.xsource2.nsg13_lv_pmos[ids] * charging2) / mean(charging2))
echo "source2_a = $&source2"
meas tran threshold3 find v(ramp3) at=$&rise3
echo "threshold3_v = $&threshold3"
meas tran start3 when v(ramp3)=0.05 rise=1 from=$&rise2
echo "start3_s = $&start3"
let charging3 = (time gt start3) * (time lt rise3)
let source3 = abs(mean(@n.xsource3.nsg13_lv_pmos[ids] * charging3) / mean(charging3))
echo "source3_a = $&source3"
meas tran threshold4 find v(ramp4) at=$&rise4
echo "threshold4_v = $&threshold4"
meas tran start4 when v(ramp4)=0.05 rise=1 from=$&rise3
echo "start4_s = $&start4"
let charging4 = (time gt start4) * (time lt rise4)
let source4 = abs(mean(@n.xsource4.nsg13_lv_pmos[ids] * charging4) / mean(charging4))
echo "source4_a = $&source4"
meas tran open1 when v(hold1)=1.08 fall=1 from=$&t90
let held = (time gt t90) * (time lt open1)
let error_gate = abs(v(gate) - v(vbd))
let out_gate = held * (error_gate gt 0.001)
let settle_gate = vecmax(time * out_gate)
echo "settle_gate_s = $&settle_gate"
let last_gate = vecmax(error_gate * (time gt (open1 - 100n)) * (time lt open1))
echo "error_gate_at_release_v = $&last_gate"
let error_pos = abs(v(pos) - v(vref))
let out_pos = held * (error_pos gt 0.001)
let settle_pos = vecmax(time * out_pos)
echo "settle_pos_s = $&settle_pos"
let last_pos = vecmax(error_pos * (time gt (open1 - 100n)) * (time lt open1))
echo "error_pos_at_release_v = $&last_pos"
let kick_from = open1 - 100n
let kick_to = open1 + 3e-06
meas tran vref_held find v(vref) at=$&kick_from
meas tran vref_low min v(vref) from=$&open1 to=$&kick_to
meas tran vref_high max v(vref) from=$&open1 to=$&kick_to
let kick = max(vref_held - vref_low, vref_high - vref_held)
echo "vref_kick_v = $&kick"
let supply = -i(Vdd)
let timer = -i(Vtimer)
let buffers = -i(Vbuffers)
let before = (time gt (rise1 - 1e-06)) * (time lt rise1)
let last = (time gt (rise4 - 1e-06)) * (time lt (rise4 - 100n))
let after = time gt 4.3e-05
let supply_before = mean(supply * before) / mean(before)
echo "supply_before_a = $&supply_before"
let timer_before = mean(timer * before) / mean(before)
echo "timer_before_a = $&timer_before"
let buffers_before = mean(buffers * before) / mean(before)
echo "buffers_before_a = $&buffers_before"
let supply_last = mean(supply * last) / mean(last)
echo "supply_last_a = $&supply_last"
let timer_last = mean(timer * last) / mean(last)
echo "timer_last_a = $&timer_last"
let buffers_last = mean(buffers * last) / mean(last)
echo "buffers_last_a = $&buffers_last"
let supply_after = mean(supply * after) / mean(after)
echo "supply_after_a = $&supply_after"
let timer_after = mean(timer * after) / mean(after)
echo "timer_after_a = $&timer_after"
let buffers_after = mean(buffers * after) / mean(after)
echo "buffers_after_a = $&buffers_after"
.endc
.end
