* ------------------------------------------------------------
* dac.spice   Six-bit resistor string and transmission-gate tree
* ------------------------------------------------------------

.subckt dac vdd vss code0 code1 code2 code3 code4 code5
+ code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 out

* ------------------------------------------------------------
* String
* ------------------------------------------------------------
* One unit is res_high_po 0.69 x 3.9 um, about 2.37 kOhm. The string holds 126
* units, 298 kOhm in all. Each end is 31 units and a parallel pair, so tap k sits
* at VDD (31.5 + k) / 126.

* bottom end
xrb1   vss    bot1   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb2   bot1   bot2   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb3   bot2   bot3   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb4   bot3   bot4   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb5   bot4   bot5   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb6   bot5   bot6   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb7   bot6   bot7   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb8   bot7   bot8   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb9   bot8   bot9   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb10  bot9   bot10  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb11  bot10  bot11  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb12  bot11  bot12  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb13  bot12  bot13  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb14  bot13  bot14  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb15  bot14  bot15  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb16  bot15  bot16  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb17  bot16  bot17  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb18  bot17  bot18  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb19  bot18  bot19  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb20  bot19  bot20  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb21  bot20  bot21  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb22  bot21  bot22  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb23  bot22  bot23  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb24  bot23  bot24  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb25  bot24  bot25  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb26  bot25  bot26  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb27  bot26  bot27  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb28  bot27  bot28  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb29  bot28  bot29  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb30  bot29  bot30  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb31  bot30  bot31  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb32a bot31  tap0   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrb32b bot31  tap0   vss sky130_fd_pr__res_high_po w=0.69 l=3.9

* steps
xrs1   tap0   tap1   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs2   tap1   tap2   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs3   tap2   tap3   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs4   tap3   tap4   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs5   tap4   tap5   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs6   tap5   tap6   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs7   tap6   tap7   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs8   tap7   tap8   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs9   tap8   tap9   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs10  tap9   tap10  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs11  tap10  tap11  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs12  tap11  tap12  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs13  tap12  tap13  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs14  tap13  tap14  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs15  tap14  tap15  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs16  tap15  tap16  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs17  tap16  tap17  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs18  tap17  tap18  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs19  tap18  tap19  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs20  tap19  tap20  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs21  tap20  tap21  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs22  tap21  tap22  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs23  tap22  tap23  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs24  tap23  tap24  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs25  tap24  tap25  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs26  tap25  tap26  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs27  tap26  tap27  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs28  tap27  tap28  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs29  tap28  tap29  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs30  tap29  tap30  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs31  tap30  tap31  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs32  tap31  tap32  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs33  tap32  tap33  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs34  tap33  tap34  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs35  tap34  tap35  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs36  tap35  tap36  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs37  tap36  tap37  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs38  tap37  tap38  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs39  tap38  tap39  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs40  tap39  tap40  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs41  tap40  tap41  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs42  tap41  tap42  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs43  tap42  tap43  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs44  tap43  tap44  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs45  tap44  tap45  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs46  tap45  tap46  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs47  tap46  tap47  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs48  tap47  tap48  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs49  tap48  tap49  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs50  tap49  tap50  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs51  tap50  tap51  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs52  tap51  tap52  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs53  tap52  tap53  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs54  tap53  tap54  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs55  tap54  tap55  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs56  tap55  tap56  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs57  tap56  tap57  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs58  tap57  tap58  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs59  tap58  tap59  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs60  tap59  tap60  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs61  tap60  tap61  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs62  tap61  tap62  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrs63  tap62  tap63  vss sky130_fd_pr__res_high_po w=0.69 l=3.9

* top end
xrt32a tap63  top31  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt32b tap63  top31  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt31  top31  top30  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt30  top30  top29  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt29  top29  top28  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt28  top28  top27  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt27  top27  top26  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt26  top26  top25  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt25  top25  top24  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt24  top24  top23  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt23  top23  top22  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt22  top22  top21  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt21  top21  top20  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt20  top20  top19  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt19  top19  top18  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt18  top18  top17  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt17  top17  top16  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt16  top16  top15  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt15  top15  top14  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt14  top14  top13  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt13  top13  top12  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt12  top12  top11  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt11  top11  top10  vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt10  top10  top9   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt9   top9   top8   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt8   top8   top7   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt7   top7   top6   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt6   top6   top5   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt5   top5   top4   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt4   top4   top3   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt3   top3   top2   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt2   top2   top1   vss sky130_fd_pr__res_high_po w=0.69 l=3.9
xrt1   top1   vdd    vss sky130_fd_pr__res_high_po w=0.69 l=3.9

* ------------------------------------------------------------
* Tree
* ------------------------------------------------------------
* Each gate is NMOS 4/0.5 and PMOS 10/0.15, at most 180 kOhm (0.9 V) over the
* range at slow_cold. The long NMOS has the lower threshold in this kit. code0
* and code_b0 each load 64 gates, about 1 pF, and need a driver sized for it.

* code0
xna0l    tap0   code_b0 a0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa0l    tap0   code0   a0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna0h    tap1   code0   a0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa0h    tap1   code_b0 a0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna1l    tap2   code_b0 a1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa1l    tap2   code0   a1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna1h    tap3   code0   a1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa1h    tap3   code_b0 a1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna2l    tap4   code_b0 a2     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa2l    tap4   code0   a2     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna2h    tap5   code0   a2     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa2h    tap5   code_b0 a2     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna3l    tap6   code_b0 a3     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa3l    tap6   code0   a3     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna3h    tap7   code0   a3     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa3h    tap7   code_b0 a3     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna4l    tap8   code_b0 a4     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa4l    tap8   code0   a4     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna4h    tap9   code0   a4     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa4h    tap9   code_b0 a4     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna5l    tap10  code_b0 a5     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa5l    tap10  code0   a5     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna5h    tap11  code0   a5     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa5h    tap11  code_b0 a5     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna6l    tap12  code_b0 a6     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa6l    tap12  code0   a6     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna6h    tap13  code0   a6     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa6h    tap13  code_b0 a6     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna7l    tap14  code_b0 a7     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa7l    tap14  code0   a7     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna7h    tap15  code0   a7     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa7h    tap15  code_b0 a7     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna8l    tap16  code_b0 a8     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa8l    tap16  code0   a8     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna8h    tap17  code0   a8     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa8h    tap17  code_b0 a8     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna9l    tap18  code_b0 a9     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa9l    tap18  code0   a9     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna9h    tap19  code0   a9     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa9h    tap19  code_b0 a9     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna10l   tap20  code_b0 a10    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa10l   tap20  code0   a10    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna10h   tap21  code0   a10    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa10h   tap21  code_b0 a10    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna11l   tap22  code_b0 a11    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa11l   tap22  code0   a11    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna11h   tap23  code0   a11    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa11h   tap23  code_b0 a11    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna12l   tap24  code_b0 a12    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa12l   tap24  code0   a12    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna12h   tap25  code0   a12    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa12h   tap25  code_b0 a12    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna13l   tap26  code_b0 a13    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa13l   tap26  code0   a13    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna13h   tap27  code0   a13    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa13h   tap27  code_b0 a13    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna14l   tap28  code_b0 a14    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa14l   tap28  code0   a14    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna14h   tap29  code0   a14    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa14h   tap29  code_b0 a14    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna15l   tap30  code_b0 a15    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa15l   tap30  code0   a15    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna15h   tap31  code0   a15    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa15h   tap31  code_b0 a15    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna16l   tap32  code_b0 a16    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa16l   tap32  code0   a16    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna16h   tap33  code0   a16    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa16h   tap33  code_b0 a16    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna17l   tap34  code_b0 a17    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa17l   tap34  code0   a17    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna17h   tap35  code0   a17    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa17h   tap35  code_b0 a17    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna18l   tap36  code_b0 a18    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa18l   tap36  code0   a18    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna18h   tap37  code0   a18    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa18h   tap37  code_b0 a18    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna19l   tap38  code_b0 a19    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa19l   tap38  code0   a19    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna19h   tap39  code0   a19    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa19h   tap39  code_b0 a19    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna20l   tap40  code_b0 a20    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa20l   tap40  code0   a20    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna20h   tap41  code0   a20    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa20h   tap41  code_b0 a20    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna21l   tap42  code_b0 a21    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa21l   tap42  code0   a21    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna21h   tap43  code0   a21    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa21h   tap43  code_b0 a21    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna22l   tap44  code_b0 a22    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa22l   tap44  code0   a22    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna22h   tap45  code0   a22    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa22h   tap45  code_b0 a22    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna23l   tap46  code_b0 a23    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa23l   tap46  code0   a23    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna23h   tap47  code0   a23    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa23h   tap47  code_b0 a23    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna24l   tap48  code_b0 a24    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa24l   tap48  code0   a24    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna24h   tap49  code0   a24    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa24h   tap49  code_b0 a24    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna25l   tap50  code_b0 a25    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa25l   tap50  code0   a25    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna25h   tap51  code0   a25    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa25h   tap51  code_b0 a25    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna26l   tap52  code_b0 a26    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa26l   tap52  code0   a26    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna26h   tap53  code0   a26    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa26h   tap53  code_b0 a26    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna27l   tap54  code_b0 a27    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa27l   tap54  code0   a27    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna27h   tap55  code0   a27    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa27h   tap55  code_b0 a27    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna28l   tap56  code_b0 a28    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa28l   tap56  code0   a28    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna28h   tap57  code0   a28    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa28h   tap57  code_b0 a28    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna29l   tap58  code_b0 a29    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa29l   tap58  code0   a29    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna29h   tap59  code0   a29    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa29h   tap59  code_b0 a29    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna30l   tap60  code_b0 a30    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa30l   tap60  code0   a30    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna30h   tap61  code0   a30    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa30h   tap61  code_b0 a30    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna31l   tap62  code_b0 a31    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa31l   tap62  code0   a31    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xna31h   tap63  code0   a31    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpa31h   tap63  code_b0 a31    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58

* code1
xnb0l    a0     code_b1 b0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb0l    a0     code1   b0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb0h    a1     code1   b0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb0h    a1     code_b1 b0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb1l    a2     code_b1 b1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb1l    a2     code1   b1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb1h    a3     code1   b1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb1h    a3     code_b1 b1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb2l    a4     code_b1 b2     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb2l    a4     code1   b2     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb2h    a5     code1   b2     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb2h    a5     code_b1 b2     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb3l    a6     code_b1 b3     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb3l    a6     code1   b3     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb3h    a7     code1   b3     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb3h    a7     code_b1 b3     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb4l    a8     code_b1 b4     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb4l    a8     code1   b4     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb4h    a9     code1   b4     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb4h    a9     code_b1 b4     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb5l    a10    code_b1 b5     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb5l    a10    code1   b5     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb5h    a11    code1   b5     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb5h    a11    code_b1 b5     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb6l    a12    code_b1 b6     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb6l    a12    code1   b6     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb6h    a13    code1   b6     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb6h    a13    code_b1 b6     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb7l    a14    code_b1 b7     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb7l    a14    code1   b7     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb7h    a15    code1   b7     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb7h    a15    code_b1 b7     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb8l    a16    code_b1 b8     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb8l    a16    code1   b8     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb8h    a17    code1   b8     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb8h    a17    code_b1 b8     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb9l    a18    code_b1 b9     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb9l    a18    code1   b9     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb9h    a19    code1   b9     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb9h    a19    code_b1 b9     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb10l   a20    code_b1 b10    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb10l   a20    code1   b10    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb10h   a21    code1   b10    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb10h   a21    code_b1 b10    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb11l   a22    code_b1 b11    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb11l   a22    code1   b11    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb11h   a23    code1   b11    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb11h   a23    code_b1 b11    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb12l   a24    code_b1 b12    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb12l   a24    code1   b12    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb12h   a25    code1   b12    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb12h   a25    code_b1 b12    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb13l   a26    code_b1 b13    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb13l   a26    code1   b13    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb13h   a27    code1   b13    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb13h   a27    code_b1 b13    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb14l   a28    code_b1 b14    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb14l   a28    code1   b14    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb14h   a29    code1   b14    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb14h   a29    code_b1 b14    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb15l   a30    code_b1 b15    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb15l   a30    code1   b15    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnb15h   a31    code1   b15    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpb15h   a31    code_b1 b15    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58

* code2
xnc0l    b0     code_b2 c0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc0l    b0     code2   c0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc0h    b1     code2   c0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc0h    b1     code_b2 c0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc1l    b2     code_b2 c1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc1l    b2     code2   c1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc1h    b3     code2   c1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc1h    b3     code_b2 c1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc2l    b4     code_b2 c2     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc2l    b4     code2   c2     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc2h    b5     code2   c2     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc2h    b5     code_b2 c2     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc3l    b6     code_b2 c3     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc3l    b6     code2   c3     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc3h    b7     code2   c3     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc3h    b7     code_b2 c3     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc4l    b8     code_b2 c4     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc4l    b8     code2   c4     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc4h    b9     code2   c4     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc4h    b9     code_b2 c4     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc5l    b10    code_b2 c5     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc5l    b10    code2   c5     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc5h    b11    code2   c5     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc5h    b11    code_b2 c5     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc6l    b12    code_b2 c6     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc6l    b12    code2   c6     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc6h    b13    code2   c6     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc6h    b13    code_b2 c6     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc7l    b14    code_b2 c7     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc7l    b14    code2   c7     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnc7h    b15    code2   c7     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpc7h    b15    code_b2 c7     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58

* code3
xnd0l    c0     code_b3 d0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpd0l    c0     code3   d0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnd0h    c1     code3   d0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpd0h    c1     code_b3 d0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnd1l    c2     code_b3 d1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpd1l    c2     code3   d1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnd1h    c3     code3   d1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpd1h    c3     code_b3 d1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnd2l    c4     code_b3 d2     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpd2l    c4     code3   d2     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnd2h    c5     code3   d2     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpd2h    c5     code_b3 d2     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnd3l    c6     code_b3 d3     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpd3l    c6     code3   d3     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnd3h    c7     code3   d3     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpd3h    c7     code_b3 d3     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58

* code4
xne0l    d0     code_b4 e0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpe0l    d0     code4   e0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xne0h    d1     code4   e0     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpe0h    d1     code_b4 e0     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xne1l    d2     code_b4 e1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpe1l    d2     code4   e1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xne1h    d3     code4   e1     vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpe1h    d3     code_b4 e1     vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58

* code5
xnoutl   e0     code_b5 out    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpoutl   e0     code5   out    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58
xnouth   e1     code5   out    vss sky130_fd_pr__nfet_01v8 w=4  l=0.5  as=1.16 ad=1.16 ps=8.58  pd=8.58
xpouth   e1     code_b5 out    vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58

* ------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------
cw_a0    a0    vss 1f
cw_a1    a1    vss 1f
cw_a2    a2    vss 1f
cw_a3    a3    vss 1f
cw_a4    a4    vss 1f
cw_a5    a5    vss 1f
cw_a6    a6    vss 1f
cw_a7    a7    vss 1f
cw_a8    a8    vss 1f
cw_a9    a9    vss 1f
cw_a10   a10   vss 1f
cw_a11   a11   vss 1f
cw_a12   a12   vss 1f
cw_a13   a13   vss 1f
cw_a14   a14   vss 1f
cw_a15   a15   vss 1f
cw_a16   a16   vss 1f
cw_a17   a17   vss 1f
cw_a18   a18   vss 1f
cw_a19   a19   vss 1f
cw_a20   a20   vss 1f
cw_a21   a21   vss 1f
cw_a22   a22   vss 1f
cw_a23   a23   vss 1f
cw_a24   a24   vss 1f
cw_a25   a25   vss 1f
cw_a26   a26   vss 1f
cw_a27   a27   vss 1f
cw_a28   a28   vss 1f
cw_a29   a29   vss 1f
cw_a30   a30   vss 1f
cw_a31   a31   vss 1f
cw_b0    b0    vss 1f
cw_b1    b1    vss 1f
cw_b2    b2    vss 1f
cw_b3    b3    vss 1f
cw_b4    b4    vss 1f
cw_b5    b5    vss 1f
cw_b6    b6    vss 1f
cw_b7    b7    vss 1f
cw_b8    b8    vss 1f
cw_b9    b9    vss 1f
cw_b10   b10   vss 1f
cw_b11   b11   vss 1f
cw_b12   b12   vss 1f
cw_b13   b13   vss 1f
cw_b14   b14   vss 1f
cw_b15   b15   vss 1f
cw_c0    c0    vss 1f
cw_c1    c1    vss 1f
cw_c2    c2    vss 1f
cw_c3    c3    vss 1f
cw_c4    c4    vss 1f
cw_c5    c5    vss 1f
cw_c6    c6    vss 1f
cw_c7    c7    vss 1f
cw_d0    d0    vss 1f
cw_d1    d1    vss 1f
cw_d2    d2    vss 1f
cw_d3    d3    vss 1f
cw_e0    e0    vss 1f
cw_e1    e1    vss 1f
cw_out   out   vss 5f
cw_code0   code0   vss 8f
cw_codeb0  code_b0 vss 8f
cw_code1   code1   vss 8f
cw_codeb1  code_b1 vss 8f
cw_code2   code2   vss 8f
cw_codeb2  code_b2 vss 8f
cw_code3   code3   vss 8f
cw_codeb3  code_b3 vss 8f
cw_code4   code4   vss 8f
cw_codeb4  code_b4 vss 8f
cw_code5   code5   vss 8f
cw_codeb5  code_b5 vss 8f

.ends dac
