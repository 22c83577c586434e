Rth settling at ss_cold, +/-128 mV only, 8 frames: Gm-C follower, 9-unit tail on vp, 25 x u40 Cth, 8 Manchester frames with 561 ns edges
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40

* Ideal: the supply, the bb2 stimuli and the 1 mV test levels.
* The frames start from the operating point with vth held at vref, as the Rth bypass leaves it
* after the bias block has started, so the bias block's start-up is not part of this run.
Vdd vdd 0 dc 1.08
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
Xrelease hold vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xhold hold 0 cap_cmim w=5.11u l=5.11u
* replicas
Xpref vref vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnref1 vref vref nref_1 0 sg13_lv_nmos w=0.25u l=20u ng=1
Xnref2 nref_1 vref 0 0 sg13_lv_nmos w=0.25u l=20u ng=1
Xpbd vbd vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpdiode1 0 0 vbd vbd sg13_lv_pmos w=0.15u l=20u ng=1
* small signal: bb2 1 mV either side of vth, vth held at vref
Vhi hi 0 dc 0.424448 ac 1
Vlo lo 0 dc 0.422448
Vheld1 held1 0 dc 0.423448
Vheld2 held2 0 dc 0.423448
Vsupply vdd supply 0
Xpt1 pt1 vp supply supply sg13_lv_pmos w=1u l=4u ng=1
Xpt2 pt2 vp pt1 supply sg13_lv_pmos w=1u l=4u ng=1
Xpt3 pt3 vp pt2 supply sg13_lv_pmos w=1u l=4u ng=1
Xpt4 pt4 vp pt3 supply sg13_lv_pmos w=1u l=4u ng=1
Xpt5 pt5 vp pt4 supply sg13_lv_pmos w=1u l=4u ng=1
Xpt6 pt6 vp pt5 supply sg13_lv_pmos w=1u l=4u ng=1
Xpt7 pt7 vp pt6 supply sg13_lv_pmos w=1u l=4u ng=1
Xpt8 pt8 vp pt7 supply sg13_lv_pmos w=1u l=4u ng=1
Xpt9 ptail vp pt8 supply sg13_lv_pmos w=1u l=4u ng=1
Xpin1 pin_1 hi ptail supply sg13_lv_pmos w=0.3u l=10u ng=1
Xpin2 pd2 hi pin_1 supply sg13_lv_pmos w=0.3u l=10u ng=1
Xpfb1 pfb_1 held1 ptail supply sg13_lv_pmos w=0.3u l=10u ng=1
Xpfb2 held1 held1 pfb_1 supply sg13_lv_pmos w=0.3u l=10u ng=1
Xpm2_1 pm2__1 pd2 pd1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpm2_2 pm2__2 pd2 pm2__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpm2_3 pd2 pd2 pm2__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpo2_1 po2__1 pd2 po1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpo2_2 po2__2 pd2 po2__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpo2_3 held1 pd2 po2__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpm1_1 pm1__1 pd1 0 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpm1_2 pm1__2 pd1 pm1__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpm1_3 pd1 pd1 pm1__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpo1_1 po1__1 pd1 0 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpo1_2 po1__2 pd1 po1__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xpo1_3 po1 pd1 po1__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xnt1 nt1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnt2 nt2 vp nt1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnt3 nt3 vp nt2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnt4 nt4 vp nt3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnt5 nt5 vp nt4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnt6 nt6 vp nt5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnt7 nt7 vp nt6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnt8 nt8 vp nt7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnt9 ntail vp nt8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xnin1 nin_1 lo ntail vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xnin2 nd2 lo nin_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xnfb1 nfb_1 held2 ntail vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xnfb2 held2 held2 nfb_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xnm2_1 nm2__1 nd2 nd1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xnm2_2 nm2__2 nd2 nm2__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xnm2_3 nd2 nd2 nm2__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xno2_1 no2__1 nd2 no1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xno2_2 no2__2 nd2 no2__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xno2_3 held2 nd2 no2__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xnm1_1 nm1__1 nd1 0 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xnm1_2 nm1__2 nd1 nm1__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xnm1_3 nd1 nd1 nm1__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xno1_1 no1__1 nd1 0 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xno1_2 no1__2 nd1 no1__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xno1_3 no1 nd1 no1__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
* Cth alone, for its value at this corner
Vcap captop 0 dc 0 ac 1
Xcap_1 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_2 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_3 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_4 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_5 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_6 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_7 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_8 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_9 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_10 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_11 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_12 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_13 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_14 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_15 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_16 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_17 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_18 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_19 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_20 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_21 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_22 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_23 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_24 captop 0 cap_cmim w=5.11u l=5.11u
Xcap_25 captop 0 cap_cmim w=5.11u l=5.11u
* case a128: +/-128 mV about 0.4234 V
Vba128 ba128 0 pwl(0 0.551448 2e-06 0.551448 2.561e-06 0.295448 6e-06 0.295448 6.561e-06 0.551448 1e-05 0.551448 1.0561e-05 0.295448 1.4e-05 0.295448 1.4561e-05 0.551448 1.8e-05 0.551448 1.8561e-05 0.295448 2.2e-05 0.295448 2.2561e-05 0.551448 2.6e-05 0.551448 2.6561e-05 0.295448 3e-05 0.295448 3.0561e-05 0.551448 3.4e-05 0.551448 3.4561e-05 0.295448 3.8e-05 0.295448 3.8561e-05 0.551448 4.2e-05 0.551448 4.2561e-05 0.295448 4.6e-05 0.295448 4.6561e-05 0.551448 5e-05 0.551448 5.0561e-05 0.295448 5.4e-05 0.295448 5.4561e-05 0.551448 5.8e-05 0.551448 5.8561e-05 0.295448 6.2e-05 0.295448 6.2561e-05 0.551448 6.6e-05 0.551448 6.6561e-05 0.295448 6.8e-05 0.295448 6.8561e-05 0.551448 7e-05 0.551448 7.0561e-05 0.295448 7.2e-05 0.295448 7.2561e-05 0.551448 7.4e-05 0.551448 7.4561e-05 0.295448 7.8e-05 0.295448 7.8561e-05 0.551448 8e-05 0.551448 8.0561e-05 0.295448 8.2e-05 0.295448 8.2561e-05 0.551448 8.6e-05 0.551448 8.6561e-05 0.295448 9e-05 0.295448 9.0561e-05 0.551448 9.2e-05 0.551448 9.2561e-05 0.295448 9.4e-05 0.295448 9.4561e-05 0.551448 9.8e-05 0.551448 9.8561e-05 0.295448 0.000102 0.295448 0.000102561 0.551448 0.000106 0.551448 0.000106561 0.295448 0.000108 0.295448 0.000108561 0.551448 0.00011 0.551448 0.000110561 0.295448 0.000114 0.295448 0.000114561 0.551448 0.000116 0.551448 0.000116561 0.295448 0.000118 0.295448 0.000118561 0.551448 0.000122 0.551448 0.000122561 0.295448 0.000124 0.295448 0.000124561 0.551448 0.000126 0.551448 0.000126561 0.295448 0.000128 0.295448 0.000128561 0.551448 0.00013 0.551448 0.000130561 0.295448 0.000134 0.295448 0.000134561 0.551448 0.000136 0.551448 0.000136561 0.295448 0.000138 0.295448 0.000138561 0.551448 0.00014 0.551448 0.000140561 0.295448 0.000142 0.295448 0.000142561 0.551448 0.000146 0.551448 0.000146561 0.295448 0.000148 0.295448 0.000148561 0.551448 0.00015 0.551448 0.000150561 0.295448 0.000152 0.295448 0.000152561 0.551448 0.000154 0.551448 0.000154561 0.295448 0.000156 0.295448 0.000156561 0.551448 0.000158 0.551448 0.000158561 0.295448 0.000162 0.295448 0.000162561 0.551448 0.000164 0.551448 0.000164561 0.295448 0.000166 0.295448 0.000166561 0.551448 0.000168 0.551448 0.000168561 0.295448 0.00017 0.295448 0.000170561 0.551448 0.000172 0.551448 0.000172561 0.295448 0.000174 0.295448 0.000174561 0.551448 0.000178 0.551448 0.000178561 0.295448 0.00018 0.295448 0.000180561 0.551448 0.000182 0.551448 0.000182561 0.295448 0.000184 0.295448 0.000184561 0.551448 0.000186 0.551448 0.000186561 0.295448 0.00019 0.295448 0.000190561 0.551448 0.000192 0.551448 0.000192561 0.295448 0.000194 0.295448 0.000194561 0.551448 0.000196 0.551448 0.000196561 0.295448 0.000198 0.295448 0.000198561 0.551448 0.000202 0.551448 0.000202561 0.295448 0.000206 0.295448 0.000206561 0.551448 0.000208 0.551448 0.000208561 0.295448 0.00021 0.295448 0.000210561 0.551448 0.000214 0.551448 0.000214561 0.295448 0.000218 0.295448 0.000218561 0.551448 0.000222 0.551448 0.000222561 0.295448 0.000224 0.295448 0.000224561 0.551448 0.000226 0.551448 0.000226561 0.295448 0.00023 0.295448 0.000230561 0.551448 0.000234 0.551448 0.000234561 0.295448 0.000238 0.295448 0.000238561 0.551448 0.000242 0.551448 0.000242561 0.295448 0.000246 0.295448 0.000246561 0.551448 0.00025 0.551448 0.000250561 0.295448 0.000254 0.295448 0.000254561 0.551448 0.000258 0.551448 0.000258561 0.295448 0.000262 0.295448 0.000262561 0.551448 0.000266 0.551448 0.000266561 0.295448 0.00027 0.295448 0.000270561 0.551448 0.000274 0.551448 0.000274561 0.295448 0.000278 0.295448 0.000278561 0.551448 0.000282 0.551448 0.000282561 0.295448 0.000286 0.295448 0.000286561 0.551448 0.00029 0.551448 0.000290561 0.295448 0.000292 0.295448 0.000292561 0.551448 0.000294 0.551448 0.000294561 0.295448 0.000296 0.295448 0.000296561 0.551448 0.000298 0.551448 0.000298561 0.295448 0.000302 0.295448 0.000302561 0.551448 0.000304 0.551448 0.000304561 0.295448 0.000306 0.295448 0.000306561 0.551448 0.00031 0.551448 0.000310561 0.295448 0.000314 0.295448 0.000314561 0.551448 0.000316 0.551448 0.000316561 0.295448 0.000318 0.295448 0.000318561 0.551448 0.000322 0.551448 0.000322561 0.295448 0.000326 0.295448 0.000326561 0.551448 0.00033 0.551448 0.000330561 0.295448 0.000332 0.295448 0.000332561 0.551448 0.000334 0.551448 0.000334561 0.295448 0.000338 0.295448 0.000338561 0.551448 0.00034 0.551448 0.000340561 0.295448 0.000342 0.295448 0.000342561 0.551448 0.000346 0.551448 0.000346561 0.295448 0.000348 0.295448 0.000348561 0.551448 0.00035 0.551448 0.000350561 0.295448 0.000352 0.295448 0.000352561 0.551448 0.000354 0.551448 0.000354561 0.295448 0.000358 0.295448 0.000358561 0.551448 0.00036 0.551448 0.000360561 0.295448 0.000362 0.295448 0.000362561 0.551448 0.000364 0.551448 0.000364561 0.295448 0.000366 0.295448 0.000366561 0.551448 0.00037 0.551448 0.000370561 0.295448 0.000372 0.295448 0.000372561 0.551448 0.000374 0.551448 0.000374561 0.295448 0.000376 0.295448 0.000376561 0.551448 0.000378 0.551448 0.000378561 0.295448 0.00038 0.295448 0.000380561 0.551448 0.000382 0.551448 0.000382561 0.295448 0.000386 0.295448 0.000386561 0.551448 0.000388 0.551448 0.000388561 0.295448 0.00039 0.295448 0.000390561 0.551448 0.000392 0.551448 0.000392561 0.295448 0.000394 0.295448 0.000394561 0.551448 0.000396 0.551448 0.000396561 0.295448 0.000398 0.295448 0.000398561 0.551448 0.000402 0.551448 0.000402561 0.295448 0.000404 0.295448 0.000404561 0.551448 0.000406 0.551448 0.000406561 0.295448 0.000408 0.295448 0.000408561 0.551448 0.00041 0.551448 0.000410561 0.295448 0.000414 0.295448 0.000414561 0.551448 0.000416 0.551448 0.000416561 0.295448 0.000418 0.295448 0.000418561 0.551448 0.00042 0.551448 0.000420561 0.295448 0.000422 0.295448 0.000422561 0.551448 0.000426 0.551448 0.000426561 0.295448 0.00043 0.295448 0.000430561 0.551448 0.000432 0.551448 0.000432561 0.295448 0.000434 0.295448 0.000434561 0.551448 0.000438 0.551448 0.000438561 0.295448 0.000442 0.295448 0.000442561 0.551448 0.000446 0.551448 0.000446561 0.295448 0.000448 0.295448 0.000448561 0.551448 0.00045 0.551448 0.000450561 0.295448 0.000454 0.295448 0.000454561 0.551448 0.000458 0.551448 0.000458561 0.295448 0.000462 0.295448 0.000462561 0.551448 0.000466 0.551448 0.000466561 0.295448 0.00047 0.295448 0.000470561 0.551448 0.000474 0.551448 0.000474561 0.295448 0.000478 0.295448 0.000478561 0.551448 0.000482 0.551448 0.000482561 0.295448 0.000486 0.295448 0.000486561 0.551448 0.00049 0.551448 0.000490561 0.295448 0.000494 0.295448 0.000494561 0.551448 0.000498 0.551448 0.000498561 0.295448 0.000502 0.295448 0.000502561 0.551448 0.000506 0.551448 0.000506561 0.295448 0.00051 0.295448 0.000510561 0.551448 0.000514 0.551448 0.000514561 0.295448 0.000516 0.295448 0.000516561 0.551448 0.000518 0.551448 0.000518561 0.295448 0.00052 0.295448 0.000520561 0.551448 0.000522 0.551448 0.000522561 0.295448 0.000526 0.295448 0.000526561 0.551448 0.000528 0.551448 0.000528561 0.295448 0.00053 0.295448 0.000530561 0.551448 0.000534 0.551448 0.000534561 0.295448 0.000538 0.295448 0.000538561 0.551448 0.00054 0.551448 0.000540561 0.295448 0.000542 0.295448 0.000542561 0.551448 0.000546 0.551448 0.000546561 0.295448 0.00055 0.295448 0.000550561 0.551448 0.000554 0.551448 0.000554561 0.295448 0.000556 0.295448 0.000556561 0.551448 0.000558 0.551448 0.000558561 0.295448 0.000562 0.295448 0.000562561 0.551448 0.000564 0.551448 0.000564561 0.295448 0.000566 0.295448 0.000566561 0.551448 0.00057 0.551448 0.000570561 0.295448 0.000572 0.295448 0.000572561 0.551448 0.000574 0.551448 0.000574561 0.295448 0.000576 0.295448 0.000576561 0.551448 0.000578 0.551448 0.000578561 0.295448 0.000582 0.295448 0.000582561 0.551448 0.000584 0.551448 0.000584561 0.295448 0.000586 0.295448 0.000586561 0.551448 0.000588 0.551448 0.000588561 0.295448 0.00059 0.295448 0.000590561 0.551448 0.000594 0.551448 0.000594561 0.295448 0.000596 0.295448 0.000596561 0.551448 0.000598 0.551448 0.000598561 0.295448 0.0006 0.295448 0.000600561 0.551448 0.000602 0.551448 0.000602561 0.295448 0.000604 0.295448 0.000604561 0.551448 0.000606 0.551448 0.000606561 0.295448 0.00061 0.295448 0.000610561 0.551448 0.000612 0.551448 0.000612561 0.295448 0.000614 0.295448 0.000614561 0.551448 0.000616 0.551448 0.000616561 0.295448 0.000618 0.295448 0.000618561 0.551448 0.00062 0.551448 0.000620561 0.295448 0.000622 0.295448 0.000622561 0.551448 0.000626 0.551448 0.000626561 0.295448 0.000628 0.295448 0.000628561 0.551448 0.00063 0.551448 0.000630561 0.295448 0.000632 0.295448 0.000632561 0.551448 0.000634 0.551448 0.000634561 0.295448 0.000638 0.295448 0.000638561 0.551448 0.00064 0.551448 0.000640561 0.295448 0.000642 0.295448 0.000642561 0.551448 0.000644 0.551448 0.000644561 0.295448 0.000646 0.295448 0.000646561 0.551448 0.00065 0.551448 0.000650561 0.295448 0.000654 0.295448 0.000654561 0.551448 0.000656 0.551448 0.000656561 0.295448 0.000658 0.295448 0.000658561 0.551448 0.000662 0.551448 0.000662561 0.295448 0.000666 0.295448 0.000666561 0.551448 0.00067 0.551448 0.000670561 0.295448 0.000672 0.295448 0.000672561 0.551448 0.000674 0.551448 0.000674561 0.295448 0.000678 0.295448 0.000678561 0.551448 0.000682 0.551448 0.000682561 0.295448 0.000686 0.295448 0.000686561 0.551448 0.00069 0.551448 0.000690561 0.295448 0.000694 0.295448 0.000694561 0.551448 0.000698 0.551448 0.000698561 0.295448 0.000702 0.295448 0.000702561 0.551448 0.000706 0.551448 0.000706561 0.295448 0.00071 0.295448 0.000710561 0.551448 0.000714 0.551448 0.000714561 0.295448 0.000718 0.295448 0.000718561 0.551448 0.000722 0.551448 0.000722561 0.295448 0.000726 0.295448 0.000726561 0.551448 0.00073 0.551448 0.000730561 0.295448 0.000734 0.295448 0.000734561 0.551448 0.000738 0.551448 0.000738561 0.295448 0.00074 0.295448 0.000740561 0.551448 0.000742 0.551448 0.000742561 0.295448 0.000744 0.295448 0.000744561 0.551448 0.000746 0.551448 0.000746561 0.295448 0.00075 0.295448 0.000750561 0.551448 0.000752 0.551448 0.000752561 0.295448 0.000754 0.295448 0.000754561 0.551448 0.000758 0.551448 0.000758561 0.295448 0.000762 0.295448 0.000762561 0.551448 0.000764 0.551448 0.000764561 0.295448 0.000766 0.295448 0.000766561 0.551448 0.00077 0.551448 0.000770561 0.295448 0.000774 0.295448 0.000774561 0.551448 0.000778 0.551448 0.000778561 0.295448 0.00078 0.295448 0.000780561 0.551448 0.000782 0.551448 0.000782561 0.295448 0.000786 0.295448 0.000786561 0.551448 0.000788 0.551448 0.000788561 0.295448 0.00079 0.295448 0.000790561 0.551448 0.000794 0.551448 0.000794561 0.295448 0.000796 0.295448 0.000796561 0.551448 0.000798 0.551448 0.000798561 0.295448 0.0008 0.295448 0.000800561 0.551448 0.000802 0.551448 0.000802561 0.295448 0.000806 0.295448 0.000806561 0.551448 0.000808 0.551448 0.000808561 0.295448 0.00081 0.295448 0.000810561 0.551448 0.000812 0.551448 0.000812561 0.295448 0.000814 0.295448 0.000814561 0.551448 0.000818 0.551448 0.000818561 0.295448 0.00082 0.295448 0.000820561 0.551448 0.000822 0.551448 0.000822561 0.295448 0.000824 0.295448 0.000824561 0.551448 0.000826 0.551448 0.000826561 0.295448 0.000828 0.295448 0.000828561 0.551448 0.00083 0.551448 0.000830561 0.295448 0.000834 0.295448 0.000834561 0.551448 0.000836 0.551448 0.000836561 0.295448 0.000838 0.295448 0.000838561 0.551448 0.00084 0.551448 0.000840561 0.295448 0.000842 0.295448 0.000842561 0.551448 0.000844 0.551448 0.000844561 0.295448 0.000846 0.295448 0.000846561 0.551448 0.00085 0.551448 0.000850561 0.295448 0.000852 0.295448 0.000852561 0.551448 0.000854 0.551448 0.000854561 0.295448 0.000856 0.295448 0.000856561 0.551448 0.000858 0.551448 0.000858561 0.295448 0.000862 0.295448 0.000862561 0.551448 0.000864 0.551448 0.000864561 0.295448 0.000866 0.295448 0.000866561 0.551448 0.000868 0.551448 0.000868561 0.295448 0.00087 0.295448 0.000870561 0.551448 0.000874 0.551448 0.000874561 0.295448 0.000878 0.295448 0.000878561 0.551448 0.00088 0.551448 0.000880561 0.295448 0.000882 0.295448 0.000882561 0.551448 0.000886 0.551448 0.000886561 0.295448 0.00089 0.295448 0.000890561 0.551448 0.000894 0.551448 0.000894561 0.295448 0.000896 0.295448 0.000896561 0.551448 0.000898 0.551448 0.000898561 0.295448 0.000902 0.295448 0.000902561 0.551448 0.000906 0.551448 0.000906561 0.295448 0.00091 0.295448 0.000910561 0.551448 0.000914 0.551448 0.000914561 0.295448 0.000918 0.295448 0.000918561 0.551448 0.000922 0.551448 0.000922561 0.295448 0.000926 0.295448 0.000926561 0.551448 0.00093 0.551448 0.000930561 0.295448 0.000934 0.295448 0.000934561 0.551448 0.000938 0.551448 0.000938561 0.295448 0.000942 0.295448 0.000942561 0.551448 0.000946 0.551448 0.000946561 0.295448 0.00095 0.295448 0.000950561 0.551448 0.000954 0.551448 0.000954561 0.295448 0.000958 0.295448 0.000958561 0.551448 0.000962 0.551448 0.000962561 0.295448 0.000964 0.295448 0.000964561 0.551448 0.000966 0.551448 0.000966561 0.295448 0.000968 0.295448 0.000968561 0.551448 0.00097 0.551448 0.000970561 0.295448 0.000974 0.295448 0.000974561 0.551448 0.000976 0.551448 0.000976561 0.295448 0.000978 0.295448 0.000978561 0.551448 0.000982 0.551448 0.000982561 0.295448 0.000986 0.295448 0.000986561 0.551448 0.000988 0.551448 0.000988561 0.295448 0.00099 0.295448 0.000990561 0.551448 0.000994 0.551448 0.000994561 0.295448 0.000998 0.295448 0.000998561 0.551448 0.001002 0.551448 0.00100256 0.295448 0.001004 0.295448 0.00100456 0.551448 0.001006 0.551448 0.00100656 0.295448 0.00101 0.295448 0.00101056 0.551448 0.001012 0.551448 0.00101256 0.295448 0.001014 0.295448 0.00101456 0.551448 0.001018 0.551448 0.00101856 0.295448 0.00102 0.295448 0.00102056 0.551448 0.001022 0.551448 0.00102256 0.295448 0.001024 0.295448 0.00102456 0.551448 0.001026 0.551448 0.00102656 0.295448 0.00103 0.295448 0.00103056 0.551448 0.001032 0.551448 0.00103256 0.295448 0.001034 0.295448 0.00103456 0.551448 0.001036 0.551448 0.00103656 0.295448 0.001038 0.295448 0.00103856 0.551448 0.001042 0.551448 0.00104256 0.295448 0.001044 0.295448 0.00104456 0.551448 0.001046 0.551448 0.00104656 0.295448 0.001048 0.295448 0.00104856 0.551448 0.00105 0.551448 0.00105056 0.295448 0.001052 0.295448 0.00105256 0.551448 0.001054 0.551448 0.00105456 0.295448 0.001058 0.295448 0.00105856 0.551448 0.00106 0.551448 0.00106056 0.295448 0.001062 0.295448 0.00106256 0.551448 0.001064 0.551448 0.00106456 0.295448 0.001066 0.295448 0.00106656 0.551448 0.001068 0.551448 0.00106856 0.295448 0.00107 0.295448 0.00107056 0.551448 0.001074 0.551448 0.00107456 0.295448 0.001076 0.295448 0.00107656 0.551448 0.001078 0.551448 0.00107856 0.295448 0.00108 0.295448 0.00108056 0.551448 0.001082 0.551448 0.00108256 0.295448 0.001086 0.295448 0.00108656 0.551448 0.001088 0.551448 0.00108856 0.295448 0.00109 0.295448 0.00109056 0.551448 0.001092 0.551448 0.00109256 0.295448 0.001094 0.295448 0.00109456 0.551448 0.001098 0.551448 0.00109856 0.295448 0.001102 0.295448 0.00110256 0.551448 0.001104 0.551448 0.00110456 0.295448 0.001106 0.295448 0.00110656 0.551448 0.00111 0.551448 0.00111056 0.295448 0.001114 0.295448 0.00111456 0.551448 0.001118 0.551448 0.00111856 0.295448 0.00112 0.295448 0.00112056 0.551448 0.001122 0.551448 0.00112256 0.295448 0.001126 0.295448 0.00112656 0.551448 0.00113 0.551448 0.00113056 0.295448 0.001134 0.295448 0.00113456 0.551448 0.001138 0.551448 0.00113856 0.295448 0.001142 0.295448 0.00114256 0.551448 0.001146 0.551448 0.00114656 0.295448 0.00115 0.295448 0.00115056 0.551448 0.001154 0.551448 0.00115456 0.295448 0.001158 0.295448 0.00115856 0.551448 0.001162 0.551448 0.00116256 0.295448 0.001166 0.295448 0.00116656 0.551448 0.00117 0.551448 0.00117056 0.295448 0.001174 0.295448 0.00117456 0.551448 0.001178 0.551448 0.00117856 0.295448 0.001182 0.295448 0.00118256 0.551448 0.001186 0.551448 0.00118656 0.295448 0.001188 0.295448 0.00118856 0.551448 0.00119 0.551448 0.00119056 0.295448 0.001192 0.295448 0.00119256 0.551448 0.001194 0.551448 0.00119456 0.295448 0.001198 0.295448 0.00119856 0.551448 0.0012 0.551448 0.00120056 0.295448 0.001202 0.295448 0.00120256 0.551448 0.001206 0.551448 0.00120656 0.295448 0.00121 0.295448 0.00121056 0.551448 0.001212 0.551448 0.00121256 0.295448 0.001214 0.295448 0.00121456 0.551448 0.001218 0.551448 0.00121856 0.295448 0.001222 0.295448 0.00122256 0.551448 0.001226 0.551448 0.00122656 0.295448 0.001228 0.295448 0.00122856 0.551448 0.00123 0.551448 0.00123056 0.295448 0.001234 0.295448 0.00123456 0.551448 0.001236 0.551448 0.00123656 0.295448 0.001238 0.295448 0.00123856 0.551448 0.001242 0.551448 0.00124256 0.295448 0.001244 0.295448 0.00124456 0.551448 0.001246 0.551448 0.00124656 0.295448 0.001248 0.295448 0.00124856 0.551448 0.00125 0.551448 0.00125056 0.295448 0.001254 0.295448 0.00125456 0.551448 0.001256 0.551448 0.00125656 0.295448 0.001258 0.295448 0.00125856 0.551448 0.00126 0.551448 0.00126056 0.295448 0.001262 0.295448 0.00126256 0.551448 0.001266 0.551448 0.00126656 0.295448 0.001268 0.295448 0.00126856 0.551448 0.00127 0.551448 0.00127056 0.295448 0.001272 0.295448 0.00127256 0.551448 0.001274 0.551448 0.00127456 0.295448 0.001276 0.295448 0.00127656 0.551448 0.001278 0.551448 0.00127856 0.295448 0.001282 0.295448 0.00128256 0.551448 0.001284 0.551448 0.00128456 0.295448 0.001286 0.295448 0.00128656 0.551448 0.001288 0.551448 0.00128856 0.295448 0.00129 0.295448 0.00129056 0.551448 0.001292 0.551448 0.00129256 0.295448 0.001294 0.295448 0.00129456 0.551448 0.001298 0.551448 0.00129856 0.295448 0.0013 0.295448 0.00130056 0.551448 0.001302 0.551448 0.00130256 0.295448 0.001304 0.295448 0.00130456 0.551448 0.001306 0.551448 0.00130656 0.295448 0.00131 0.295448 0.00131056 0.551448 0.001312 0.551448 0.00131256 0.295448 0.001314 0.295448 0.00131456 0.551448 0.001316 0.551448 0.00131656 0.295448 0.001318 0.295448 0.00131856 0.551448 0.001322 0.551448 0.00132256 0.295448 0.001326 0.295448 0.00132656 0.551448 0.001328 0.551448 0.00132856 0.295448 0.00133 0.295448 0.00133056 0.551448 0.001334 0.551448 0.00133456 0.295448 0.001338 0.295448 0.00133856 0.551448 0.001342 0.551448 0.00134256 0.295448 0.001344 0.295448 0.00134456 0.551448 0.001346 0.551448 0.00134656 0.295448 0.00135 0.295448 0.00135056 0.551448 0.001354 0.551448 0.00135456 0.295448 0.001358 0.295448 0.00135856 0.551448 0.001362 0.551448 0.00136256 0.295448 0.001366 0.295448 0.00136656 0.551448 0.00137 0.551448 0.00137056 0.295448 0.001374 0.295448 0.00137456 0.551448 0.001378 0.551448 0.00137856 0.295448 0.001382 0.295448 0.00138256 0.551448 0.001386 0.551448 0.00138656 0.295448 0.00139 0.295448 0.00139056 0.551448 0.001394 0.551448 0.00139456 0.295448 0.001398 0.295448 0.00139856 0.551448 0.001402 0.551448 0.00140256 0.295448 0.001406 0.295448 0.00140656 0.551448 0.00141 0.551448 0.00141056 0.295448 0.001412 0.295448 0.00141256 0.551448 0.001414 0.551448 0.00141456 0.295448 0.001416 0.295448 0.00141656 0.551448 0.001418 0.551448 0.00141856 0.295448 0.001422 0.295448 0.00142256 0.551448 0.001424 0.551448 0.00142456 0.295448 0.001426 0.295448 0.00142656 0.551448 0.00143 0.551448 0.00143056 0.295448 0.001434 0.295448 0.00143456 0.551448 0.001436 0.551448 0.00143656 0.295448 0.001438 0.295448 0.00143856 0.551448 0.001442 0.551448 0.00144256 0.295448 0.001446 0.295448 0.00144656 0.551448 0.00145 0.551448 0.00145056 0.295448 0.001452 0.295448 0.00145256 0.551448 0.001454 0.551448 0.00145456 0.295448 0.001458 0.295448 0.00145856 0.551448 0.00146 0.551448 0.00146056 0.295448 0.001462 0.295448 0.00146256 0.551448 0.001466 0.551448 0.00146656 0.295448 0.001468 0.295448 0.00146856 0.551448 0.00147 0.551448 0.00147056 0.295448 0.001472 0.295448 0.00147256 0.551448 0.001474 0.551448 0.00147456 0.295448 0.001478 0.295448 0.00147856 0.551448 0.00148 0.551448 0.00148056 0.295448 0.001482 0.295448 0.00148256 0.551448 0.001484 0.551448 0.00148456 0.295448 0.001486 0.295448 0.00148656 0.551448 0.00149 0.551448 0.00149056 0.295448 0.001492 0.295448 0.00149256 0.551448 0.001494 0.551448 0.00149456 0.295448 0.001496 0.295448 0.00149656 0.551448 0.001498 0.551448 0.00149856 0.295448 0.0015 0.295448 0.00150056 0.551448 0.001502 0.551448 0.00150256 0.295448 0.001506 0.295448 0.00150656 0.551448 0.001508 0.551448 0.00150856 0.295448 0.00151 0.295448 0.00151056 0.551448 0.001512 0.551448 0.00151256 0.295448 0.001514 0.295448 0.00151456 0.551448 0.001516 0.551448 0.00151656 0.295448 0.001518 0.295448 0.00151856 0.551448 0.001522 0.551448 0.00152256 0.295448 0.001524 0.295448 0.00152456 0.551448 0.001526 0.551448 0.00152656 0.295448 0.001528 0.295448 0.00152856 0.551448 0.00153 0.551448 0.00153056 0.295448 0.001534 0.295448 0.00153456 0.551448 0.001536 0.551448 0.00153656 0.295448 0.001538 0.295448 0.00153856 0.551448 0.00154 0.551448 0.00154056 0.295448 0.001542 0.295448 0.00154256 0.551448 0.001546 0.551448 0.00154656 0.295448 0.00155 0.295448 0.00155056 0.551448 0.001552 0.551448 0.00155256 0.295448 0.001554 0.295448 0.00155456 0.551448 0.001558 0.551448 0.00155856 0.295448 0.001562 0.295448 0.00156256 0.551448 0.001566 0.551448 0.00156656 0.295448 0.001568 0.295448 0.00156856 0.551448 0.00157 0.551448 0.00157056 0.295448 0.001574 0.295448 0.00157456 0.551448 0.001578 0.551448 0.00157856 0.295448 0.001582 0.295448 0.00158256 0.551448 0.001586 0.551448 0.00158656 0.295448 0.00159 0.295448 0.00159056 0.551448 0.001594 0.551448 0.00159456 0.295448 0.001598 0.295448 0.00159856 0.551448 0.001602 0.551448 0.00160256 0.295448 0.001606 0.295448 0.00160656 0.551448 0.00161 0.551448 0.00161056 0.295448 0.001614 0.295448 0.00161456 0.551448 0.001618 0.551448 0.00161856 0.295448 0.001622 0.295448 0.00162256 0.551448 0.001626 0.551448 0.00162656 0.295448 0.00163 0.295448 0.00163056 0.551448 0.001634 0.551448 0.00163456 0.295448 0.001636 0.295448 0.00163656 0.551448 0.001638 0.551448 0.00163856 0.295448 0.00164 0.295448 0.00164056 0.551448 0.001642 0.551448 0.00164256 0.295448 0.001646 0.295448 0.00164656 0.551448 0.001648 0.551448 0.00164856 0.295448 0.00165 0.295448 0.00165056 0.551448 0.001654 0.551448 0.00165456 0.295448 0.001658 0.295448 0.00165856 0.551448 0.00166 0.551448 0.00166056 0.295448 0.001662 0.295448 0.00166256 0.551448 0.001666 0.551448 0.00166656 0.295448 0.00167 0.295448 0.00167056 0.551448 0.001674 0.551448 0.00167456 0.295448 0.001676 0.295448 0.00167656 0.551448 0.001678 0.551448 0.00167856 0.295448 0.001682 0.295448 0.00168256 0.551448 0.001684 0.551448 0.00168456 0.295448 0.001686 0.295448 0.00168656 0.551448 0.00169 0.551448 0.00169056 0.295448 0.001692 0.295448 0.00169256 0.551448 0.001694 0.551448 0.00169456 0.295448 0.001696 0.295448 0.00169656 0.551448 0.001698 0.551448 0.00169856 0.295448 0.001702 0.295448 0.00170256 0.551448 0.001704 0.551448 0.00170456 0.295448 0.001706 0.295448 0.00170656 0.551448 0.001708 0.551448 0.00170856 0.295448 0.00171 0.295448 0.00171056 0.551448 0.001714 0.551448 0.00171456 0.295448 0.001716 0.295448 0.00171656 0.551448 0.001718 0.551448 0.00171856 0.295448 0.00172 0.295448 0.00172056 0.551448 0.001722 0.551448 0.00172256 0.295448 0.001724 0.295448 0.00172456 0.551448 0.001726 0.551448 0.00172656 0.295448 0.00173 0.295448 0.00173056 0.551448 0.001732 0.551448 0.00173256 0.295448 0.001734 0.295448 0.00173456 0.551448 0.001736 0.551448 0.00173656 0.295448 0.001738 0.295448 0.00173856 0.551448 0.00174 0.551448 0.00174056 0.295448 0.001742 0.295448 0.00174256 0.551448 0.001746 0.551448 0.00174656 0.295448 0.001748 0.295448 0.00174856 0.551448 0.00175 0.551448 0.00175056 0.295448 0.001752 0.295448 0.00175256 0.551448 0.001754 0.551448 0.00175456 0.295448 0.001758 0.295448 0.00175856 0.551448 0.00176 0.551448 0.00176056 0.295448 0.001762 0.295448 0.00176256 0.551448 0.001764 0.551448 0.00176456 0.295448 0.001766 0.295448 0.00176656 0.551448 0.00177 0.551448 0.00177056 0.295448 0.001774 0.295448 0.00177456 0.551448 0.001776 0.551448 0.00177656 0.295448 0.001778 0.295448 0.00177856 0.551448 0.001782 0.551448 0.00178256 0.295448 0.001786 0.295448 0.00178656 0.551448 0.00179 0.551448 0.00179056 0.295448)
Xra128t1 ra128t1 vp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128t2 ra128t2 vp ra128t1 vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128t3 ra128t3 vp ra128t2 vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128t4 ra128t4 vp ra128t3 vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128t5 ra128t5 vp ra128t4 vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128t6 ra128t6 vp ra128t5 vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128t7 ra128t7 vp ra128t6 vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128t8 ra128t8 vp ra128t7 vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128t9 ra128tail vp ra128t8 vdd sg13_lv_pmos w=1u l=4u ng=1
Xra128in1 ra128in_1 ba128 ra128tail vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xra128in2 ra128d2 ba128 ra128in_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xra128fb1 ra128fb_1 va128 ra128tail vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xra128fb2 va128 va128 ra128fb_1 vdd sg13_lv_pmos w=0.3u l=10u ng=1
Xra128m2_1 ra128m2__1 ra128d2 ra128d1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128m2_2 ra128m2__2 ra128d2 ra128m2__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128m2_3 ra128d2 ra128d2 ra128m2__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128o2_1 ra128o2__1 ra128d2 ra128o1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128o2_2 ra128o2__2 ra128d2 ra128o2__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128o2_3 va128 ra128d2 ra128o2__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128m1_1 ra128m1__1 ra128d1 0 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128m1_2 ra128m1__2 ra128d1 ra128m1__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128m1_3 ra128d1 ra128d1 ra128m1__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128o1_1 ra128o1__1 ra128d1 0 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128o1_2 ra128o1__2 ra128d1 ra128o1__1 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128o1_3 ra128o1 ra128d1 ra128o1__2 0 sg13_lv_nmos w=0.6u l=10u ng=1
Xra128cth_1 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_2 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_3 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_4 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_5 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_6 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_7 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_8 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_9 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_10 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_11 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_12 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_13 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_14 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_15 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_16 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_17 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_18 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_19 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_20 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_21 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_22 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_23 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_24 va128 0 cap_cmim w=5.11u l=5.11u
Xra128cth_25 va128 0 cap_cmim w=5.11u l=5.11u
.ic v(va128)=0.423448
.control
set num_threads=1
option gmin=1e-15
op
let itail = @n.xpin1.nsg13_lv_pmos[ids] + @n.xpfb1.nsg13_lv_pmos[ids]
echo "itail_a = $&itail"
let gm = (i(Vheld1) - i(Vheld2)) / 0.002
echo "gm_s = $&gm"
let ioffset = (i(Vheld1) + i(Vheld2)) / 2
echo "ioffset_a = $&ioffset"
echo "supply_a = $&i(Vsupply)"
echo "vtail_v = $&v(ptail)"
echo "vmirror_v = $&v(pd2)"
ac lin 1 100000 100000
let cth = abs(imag(i(Vcap))) / 628318.53
echo "cth_f = $&cth"
let load = abs(imag(i(Vhi))) / 628318.53
echo "bb2_load_f = $&load"
tran 2e-08 0.001792 0 2e-08
set wr_singlescale
set wr_vecnames
wrdata vth.txt v(va128)
.endc
.end
