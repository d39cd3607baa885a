.subckt vpre vctrl vc1 pre sel0 sel1 vdd vss

* select decode with pre, code 11 acts as 01
xmpren preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ladder switch and three gates
xmprep preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the ladder switch and three gates
xmpre2n pren preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the bottom switch
xmpre2p pren preb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the bottom switch
xms0n sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xms0p sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xms1n sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xms1p sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmlon0 lo sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 00 with pre picks vdd/3
xmlon1 lo sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 00 with pre picks vdd/3
xmlon2 lo preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 00 with pre picks vdd/3
xmlop0 lo_s0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, wider by the stack
xmlop1 lo_s1 sel1 lo_s0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, wider by the stack
xmlop2 lo preb lo_s1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, wider by the stack
xmloi1 lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the pass gates
xmloi2 lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ complement for the pass gates
xmmin0 mi sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 with pre picks vdd/2
xmmin1 mi preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x1 with pre picks vdd/2
xmmip0 mi_s0 sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up, wider by the stack
xmmip1 mi preb mi_s0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up, wider by the stack
xmmii1 mib mi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the pass gates
xmmii2 mib mi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ complement for the pass gates
xmhin0 hi sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 with pre picks 2 vdd/3
xmhin1 hi sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 with pre picks 2 vdd/3
xmhin2 hi preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 with pre picks 2 vdd/3
xmhip0 hi_s0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, wider by the stack
xmhip1 hi_s1 sel1b hi_s0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, wider by the stack
xmhip2 hi preb hi_s1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pull-up, wider by the stack
xmhii1 hib hi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement for the pass gates
xmhii2 hib hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ complement for the pass gates

* ladder, six equal units, switched at both ends
* equal switches at both ends keep the middle tap exact and move the outer taps equally
xmtop top preb vdd vdd sky130_fd_pr__pfet_01v8 w=100.0 l=0.15 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ about 35 ohm, the top unit is shorter by as much
xmbot bot pren vss vss sky130_fd_pr__nfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 20 ohm, the bottom unit is shorter by as much
xr1 bot t1 vss sky130_fd_pr__res_high_po w=5.73 l=8.95 $ bottom unit less the switch
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=9.3 $ 600 ohm units, 0.8k at a tap settles c1 within 0.5 us
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=9.3 $ ladder unit
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=9.3 $ ladder unit
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=9.3 $ ladder unit
xr6 t5 top vss sky130_fd_pr__res_high_po w=5.73 l=8.68 $ top unit less the switch

* pass gates from each tap
xmloc1n vc1 lo t2 vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, c1 sets the settling; 2x min l cuts its leakage at 125 c 40-fold
xmloc1p vc1 lob t2 vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pairs with the nmos, carries the upper taps
xmlovcn vctrl lo t2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ c2 is 1.3 pf, a small pair settles it
xmlovcp vctrl lob t2 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs with the nmos
xmmic1n vc1 mi t3 vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, c1 sets the settling; 2x min l cuts its leakage at 125 c 40-fold
xmmic1p vc1 mib t3 vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pairs with the nmos, carries the upper taps
xmmivcn vctrl mi t3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ c2 is 1.3 pf, a small pair settles it
xmmivcp vctrl mib t3 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs with the nmos
xmhic1n vc1 hi t4 vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, c1 sets the settling; 2x min l cuts its leakage at 125 c 40-fold
xmhic1p vc1 hib t4 vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pairs with the nmos, carries the upper taps
xmhivcn vctrl hi t4 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ c2 is 1.3 pf, a small pair settles it
xmhivcp vctrl hib t4 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs with the nmos

cw_vc1 vc1 vss 5f
cw_vctrl vctrl vss 5f
cw_taps t3 vss 5f
.ends vpre
