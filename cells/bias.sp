.subckt bias en icp ivco ibuf1 ibuf2 iamp vdd vss

* enable inverter
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x min w, drives three gates
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min w

* constant-gm core
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA in moderate inversion
xmn2a pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of mn1 set the gm ratio
xmn2b pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of mn1 set the gm ratio
xmn2c pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of mn1 set the gm ratio
xmn2d pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of mn1 set the gm ratio
xrs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=7.6 $ 7.7 kohm sets the 10 uA core current
xmp3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pmos, 10 uA
xmp4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit pmos, 10 uA

* start-up
xmsp1 st1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series
xmsp2 st enb st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series
xmsn st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies mn1, so any core current beats the pull-up
xmss pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates down, since vtn + |vtp| nearly equals vdd at ss, -40 c
xmsd st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds start-up off while disabled

* disable clamps
xmpoff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns every pmos mirror off
xmnoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns every nmos mirror off

* outputs
xmvcoa ivco pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xmvcob ivco pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xmbuf1a ibuf1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xmbuf1b ibuf1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xmbuf2a ibuf2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xmbuf2b ibuf2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xmamp iamp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit, 10 uA

* pump reference ladder
xrl1 vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=100 $ vdd/2 tap, about 9 uA
xrl2 tap lf vss sky130_fd_pr__res_high_po w=0.35 l=100 $ vdd/2 tap, about 9 uA
xmlf lf en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ wide so its drop stays under 0.1% of the tap

* pump reference amplifier
xmta ota s tn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide pair near weak inversion
xmtb g tap tn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide pair near weak inversion
xmtt tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of mn1, 5 uA tail
xmla ota ota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmlb g ota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xcg g vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF dominant pole of the reference loop
xmgoff g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the pump reference off

* pump reference
xmpr s g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt keeps g off the amplifier's floor at ss, -40 c
xrset s vss vss sky130_fd_pr__res_high_po w=0.35 l=188.5 $ 189 kohm, vdd/2 over it gives 4.8 ua, 10 reference units of 0.48 ua in the pump
xmpo icp g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copies mpr

* wire estimates
cw_pb pb vss 5f
cw_nb nb vss 5f
cw_g g vss 3f
cw_icp icp vss 5f
.ends bias
