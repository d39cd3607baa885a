.subckt vco vctrl vtrk b0 b1 b2 ivco outp outn vdd vss
xmdi ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ terminates the 20 uA from bias, mirrored into the clamp reference

* ladder from vdd, taps for the converter and the multiplier
xrd0 t10 vss vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ten equal steps of about 21 kohm, 9 uA, taps t10 to t90 at tenths of vdd
xrd1 t20 t10 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step
xrd2 t30 t20 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step
xrd3 t40 t30 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step
xrd4 t50 t40 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step
xrd5 t60 t50 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step
xrd6 t70 t60 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step
xrd7 t80 t70 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step
xrd8 t90 t80 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step
xrd9 vdd t90 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ ladder step

* converter ladder, apart from the legs' taps so that the legs' switching does not kick mvm and mvh
xrk0 k10 vss vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk1 k20 k10 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk2 k30 k20 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk3 k40 k30 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk4 k50 k40 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk5 k60 k50 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk6 k70 k60 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk7 k80 k70 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk8 k90 k80 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps
xrk9 vdd k90 vss sky130_fd_pr__res_high_po_0p35 l=4.0 $ equal to the leg ladder's steps

* v-to-i: I_c = (vctrl - v(t50))/rs1 + (v(t80) - v(t50))/rs3 into the diode mpi
* thresholds cancel in mvm, which is subtracted through mpy and mpy2
xmvi vi vctrl vs1 vss sky130_fd_pr__nfet_01v8_lvt w=300.000 l=0.5 nf=11 ad=87.000 as=87.000 pd=606.380 ps=606.380 $ wide low vt in weak inversion, so its 1/gm is a tenth of rs1
xrs1 vs1 vss vss sky130_fd_pr__res_high_po_1p41 l=14.600 $ sets G, 1/(rs1 + 1/gm), for G/I_0 of about 0.95 /V at ss
xmvh vi k80 vs3 vss sky130_fd_pr__nfet_01v8_lvt w=430.000 l=0.5 nf=16 ad=124.700 as=124.700 pd=869.280 ps=869.280 $ at the density of mvi, so their thresholds cancel in mvm
xrs3 vs3 vss vss sky130_fd_pr__res_high_po_1p41 l=7.601 $ sets I_0 = (v(t80) - v(t50))/rs3
xmvm vy k50 vs2 vss sky130_fd_pr__nfet_01v8_lvt w=730.000 l=0.5 nf=27 ad=211.700 as=211.700 pd=1475.660 ps=1475.660 $ width of mvi and mvh together, so its current density and threshold match theirs at vdd/2
xrs2a vs2 vss vss sky130_fd_pr__res_high_po_1p41 l=14.600 $ equal to rs1
xrs2b vs2 vss vss sky130_fd_pr__res_high_po_1p41 l=7.601 $ equal to rs3
xmpy vy vy vys vdd sky130_fd_pr__pfet_01v8_lvt w=600.000 l=2.0 nf=22 ad=174.000 as=174.000 pd=1212.760 ps=1212.760 $ subtraction mirror, long so that vi's swing moves mpy2's current little
xrpy vdd vys vss sky130_fd_pr__res_high_po_1p41 l=1.835 $ degeneration of mpy
xmpy2 vi vy vys2 vdd sky130_fd_pr__pfet_01v8_lvt w=600.000 l=2.0 nf=22 ad=174.000 as=174.000 pd=1212.760 ps=1212.760 $ copies mpy into vi
xrpy2 vdd vys2 vss sky130_fd_pr__res_high_po_1p41 l=1.835 $ equal to rpy
xmpi vi vi vis vdd sky130_fd_pr__pfet_01v8_lvt w=200.000 l=1.0 nf=8 ad=58.000 as=58.000 pd=404.640 ps=404.640 $ converter output, a third of a tail's current with the multiplier at its preset; l 1 for the mirror's output conductance
xrpi vdd vis vss sky130_fd_pr__res_high_po_5p73 l=2.305 $ 50 mV, the drop of every leg

* multiplier: legs of mpi's mirror, each degenerated like mpi, steered by vtrk into the
* tail reference. the legs' weights rise geometrically with their taps 0.1 vdd apart, so
* ln M is close to linear in vtrk; pmos pairs serve the taps below vdd/2, nmos pairs above
xmlf vbn vi mlfs vdd sky130_fd_pr__pfet_01v8_lvt w=198.000 l=1.0 nf=8 ad=57.420 as=57.420 pd=400.640 ps=400.640 $ fixed leg, 0.33 of a tail, straight into the tail reference
xrlf vdd mlfs vss sky130_fd_pr__res_high_po_5p73 l=2.341 $ equal drop
* lower legs, pmos pairs: mla to the tail reference, mlb to vss
xml20 pl20 vi ml20s vdd sky130_fd_pr__pfet_01v8_lvt w=73.800 l=1.0 nf=3 ad=21.402 as=21.402 pd=149.340 ps=149.340 $ leg at tap t20
xrl20 vdd ml20s vss sky130_fd_pr__res_high_po_5p73 l=8.446
xmla20 vbn t20 pl20 vdd sky130_fd_pr__pfet_01v8_lvt w=154.316 l=1.0 nf=6 ad=44.752 as=44.752 pd=312.112 ps=312.112 $ to the tail reference
xmlb20 vss vtrk pl20 vdd sky130_fd_pr__pfet_01v8_lvt w=154.316 l=1.0 nf=6 ad=44.752 as=44.752 pd=312.112 ps=312.112 $ to vss when vtrk is above t20
xml30 pl30 vi ml30s vdd sky130_fd_pr__pfet_01v8_lvt w=101.400 l=1.0 nf=4 ad=29.406 as=29.406 pd=205.120 ps=205.120 $ leg at tap t30
xrl30 vdd ml30s vss sky130_fd_pr__res_high_po_5p73 l=5.797
xmla30 vbn t30 pl30 vdd sky130_fd_pr__pfet_01v8_lvt w=212.027 l=1.0 nf=8 ad=61.488 as=61.488 pd=428.694 ps=428.694 $ to the tail reference
xmlb30 vss vtrk pl30 vdd sky130_fd_pr__pfet_01v8_lvt w=212.027 l=1.0 nf=8 ad=61.488 as=61.488 pd=428.694 ps=428.694 $ to vss when vtrk is above t30
xml40 pl40 vi ml40s vdd sky130_fd_pr__pfet_01v8_lvt w=139.800 l=1.0 nf=5 ad=40.542 as=40.542 pd=282.500 ps=282.500 $ leg at tap t40
xrl40 vdd ml40s vss sky130_fd_pr__res_high_po_5p73 l=3.851
xmla40 vbn t40 pl40 vdd sky130_fd_pr__pfet_01v8_lvt w=292.322 l=1.0 nf=11 ad=84.773 as=84.773 pd=591.024 ps=591.024 $ to the tail reference
xmlb40 vss vtrk pl40 vdd sky130_fd_pr__pfet_01v8_lvt w=292.322 l=1.0 nf=11 ad=84.773 as=84.773 pd=591.024 ps=591.024 $ to vss when vtrk is above t40
* upper legs, nmos pairs fed through mnf: mua to vu, mub to vdd
xmpf pf vi mpfs vdd sky130_fd_pr__pfet_01v8_lvt w=75.000 l=1.0 nf=3 ad=21.750 as=21.750 pd=151.740 ps=151.740 $ feed of the nmos legs, 1/8 of a tail
xrpf vdd mpfs vss sky130_fd_pr__res_high_po_5p73 l=8.290 $ equal drop
xmcpf vf t30 pf vdd sky130_fd_pr__pfet_01v8_lvt w=156.825 l=1.0 nf=6 ad=45.479 as=45.479 pd=317.130 ps=317.130 $ cascode, puts mpf's drain near the legs' drains
xmcn vf t60 vfd vss sky130_fd_pr__nfet_01v8_lvt w=150.000 l=1.0 nf=6 ad=43.500 as=43.500 pd=303.480 ps=303.480 $ cascode of the nmos diode, its drain near the legs' drains
xmnf vfd vf vss vss sky130_fd_pr__nfet_01v8_lvt w=30.000 l=0.5 nf=2 ad=8.700 as=8.700 pd=61.160 ps=61.160 $ nmos diode of the upper legs
xmu50 pu50 vf vss vss sky130_fd_pr__nfet_01v8_lvt w=77.040 l=0.5 nf=3 ad=22.342 as=22.342 pd=155.820 ps=155.820 $ leg at tap t50
xmua50 vu vtrk pu50 vss sky130_fd_pr__nfet_01v8_lvt w=189.518 l=1.0 nf=7 ad=54.960 as=54.960 pd=383.096 ps=383.096 $ to vu when vtrk is above t50
xmub50 vdd t50 pu50 vss sky130_fd_pr__nfet_01v8_lvt w=189.518 l=1.0 nf=7 ad=54.960 as=54.960 pd=383.096 ps=383.096 $ to vdd
xmu60 pu60 vf vss vss sky130_fd_pr__nfet_01v8_lvt w=106.080 l=0.5 nf=4 ad=30.763 as=30.763 pd=214.480 ps=214.480 $ leg at tap t60
xmua60 vu vtrk pu60 vss sky130_fd_pr__nfet_01v8_lvt w=260.957 l=1.0 nf=10 ad=75.678 as=75.678 pd=527.714 ps=527.714 $ to vu when vtrk is above t60
xmub60 vdd t60 pu60 vss sky130_fd_pr__nfet_01v8_lvt w=260.957 l=1.0 nf=10 ad=75.678 as=75.678 pd=527.714 ps=527.714 $ to vdd
xmu70 pu70 vf vss vss sky130_fd_pr__nfet_01v8_lvt w=108.000 l=0.5 nf=4 ad=31.320 as=31.320 pd=218.320 ps=218.320 $ leg at tap t70
xmua70 vu vtrk pu70 vss sky130_fd_pr__nfet_01v8_lvt w=265.680 l=1.0 nf=10 ad=77.047 as=77.047 pd=537.160 ps=537.160 $ to vu when vtrk is above t70
xmub70 vdd t70 pu70 vss sky130_fd_pr__nfet_01v8_lvt w=265.680 l=1.0 nf=10 ad=77.047 as=77.047 pd=537.160 ps=537.160 $ to vdd
xmu80 pu80 vf vss vss sky130_fd_pr__nfet_01v8_lvt w=140.400 l=0.5 nf=6 ad=40.716 as=40.716 pd=284.280 ps=284.280 $ leg at tap t80, 1.3 times leg t70
xmua80 vu vtrk pu80 vss sky130_fd_pr__nfet_01v8_lvt w=345.400 l=1.0 nf=13 ad=100.166 as=100.166 pd=698.340 ps=698.340 $ to vu when vtrk is above t80
xmub80 vdd t80 pu80 vss sky130_fd_pr__nfet_01v8_lvt w=345.400 l=1.0 nf=13 ad=100.166 as=100.166 pd=698.340 ps=698.340 $ to vdd
xmpu vu vu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250.000 l=0.5 nf=9 ad=72.500 as=72.500 pd=505.220 ps=505.220 $ collects the upper legs' current
xmpu2 pu vu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250.000 l=0.5 nf=9 ad=72.500 as=72.500 pd=505.220 ps=505.220 $ copies mpu into the tail reference
xmcu vbn t40 pu vdd sky130_fd_pr__pfet_01v8_lvt w=600.000 l=1.0 nf=22 ad=174.000 as=174.000 pd=1212.760 ps=1212.760 $ cascode, keeps mpu2's drain near mpu's

* clamp: a 1/16 copy of the tail reference against a reference current at cmp; above it
* msh starves the upper legs' collector. The reference is a ladder tap less a threshold over
* res_high_po and a constant-gm share; the low tap makes the ladder share fall where vgs is high
* (ss, cold), so the clamp sits at 1.07 to 1.17 times I_max at -40 c (ff to ss) and rises hot by
* 1.46 to 1.53, less than the 1.55 that the ring needs to hold a frequency
xmcs cmp vbn cms vss sky130_fd_pr__nfet_01v8 w=15.625 l=0.5 nf=1 ad=4.531 as=4.531 pd=31.830 ps=31.830 $ senses the tail reference at 1/16, degenerated by rcs
xrcs cms vss vss sky130_fd_pr__res_high_po_1p41 l=1.16 $ about 10 times the tail reference's degeneration, so the 1/16 copy runs at a lower drop and the clamp sits above i_max
xmcb vq ivco vss vss sky130_fd_pr__nfet_01v8 w=31.000 l=8 ad=8.990 as=8.990 pd=62.580 ps=62.580 $ constant-gm share of the clamp reference, which rises hot as the ring's need does
xmcr vq t40 crs vss sky130_fd_pr__nfet_01v8_lvt w=60.000 l=0.5 nf=3 ad=17.400 as=17.400 pd=121.740 ps=121.740 $ clamp reference, (v(t40) - vgs)/rcr; the low tap keeps the clamp within 1.17 i_max at ss and -40 c, where the tails' headroom is least
xrcr crs vss vss sky130_fd_pr__res_high_po_0p35 l=4.500 $ ladder share of the clamp reference
xmcq vq vq cqs vdd sky130_fd_pr__pfet_01v8_lvt w=240.000 l=1.0 nf=9 ad=69.600 as=69.600 pd=485.220 ps=485.220 $ reference mirror, wide so that mcq2 stays saturated at ss and -40 c
xrcq vdd cqs vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ 30 mv, degeneration
xmcq2 cmp vq cqs2 vdd sky130_fd_pr__pfet_01v8_lvt w=240.000 l=1.0 nf=9 ad=69.600 as=69.600 pd=485.220 ps=485.220 $ sources the reference into cmp against mcs
xrcq2 vdd cqs2 vss sky130_fd_pr__res_high_po_5p73 l=5.0 $ equal to rcq
xmsh vu cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400.000 l=0.5 nf=15 ad=116.000 as=116.000 pd=808.700 ps=808.700 $ feeds vu when cmp falls, which starves mpu; low vt and wide to carry every upper leg at ss and -40 c

* tail reference
xmbn vbn vbn vbns vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ tail reference equal to a tail, so that its flicker reaches each tail 1:1
xrbn1 vbns vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ two in parallel, 53 ohm, the same degeneration as under each tail
xrbn2 vbns vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ parallel to rbn1

* ring, four stages, crossed from outp outn back to stage 1
* each tail's source is degenerated, so its drain keeps the name tail<i> and its source is tail<i>s
xmt1 tail1 vbn tail1s vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ l 0.5 for lower flicker, w/l of the former 0.3 um tail keeps its headroom
xrt1a tail1s vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ two in parallel, 53 ohm (the heads give most of it), gm r of about 0.65 divides the mirror's flicker current by 1.65 for a 45 mv drop, which leaves the tails 50 mv of headroom at ss and -40 c with m at its top; 0.6 um since magic reads a shorter body below 0.35 um
xrt1b tail1s vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ parallel to rt1a
xma1 n1 outn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ low vt and 2x min l, gain 2.6 over the load
xmb1 p1 outp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmla1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ low vt diode lifts the common mode to about 1 v
xmlb1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmt2 tail2 vbn tail2s vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ matches mt1
xrt2a tail2s vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ matches rt1a
xrt2b tail2s vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ parallel to rt2a
xma2 n2 p1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmb2 p2 n1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmla2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmlb2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmt3 tail3 vbn tail3s vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ matches mt1
xrt3a tail3s vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ matches rt1a
xrt3b tail3s vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ parallel to rt3a
xma3 n3 p2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmb3 p3 n2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmla3 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmlb3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmt4 tail4 vbn tail4s vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ matches mt1
xrt4a tail4s vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ matches rt1a
xrt4b tail4s vss vss sky130_fd_pr__res_high_po_5p73 l=0.6 $ parallel to rt4a
xma4 outn p3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmb4 outp n3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmla4 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmlb4 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1

* band decoder, static gates, th<i> high turns group i on
xd6n2 th6 b2 d6a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd6n1 d6a b1 d6b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd6n0 d6b b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd6p2 th6 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd6p1 th6 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd6p0 th6 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd5n2 th5 b2 d5a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd5n1 d5a b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd5p2 th5 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd5p1 th5 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd4n2 th4 b2 d4a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd4n1 d4a b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd4n0 d4a b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd4p2 th4 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd4p1 th4 b1 d4b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd4p0 d4b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd3n2 th3 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd3p2 th3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd2n2 th2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd2n1 th2 b1 d2a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd2n0 d2a b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd2p2 th2 b2 d2b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd2p1 d2b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd2p0 d2b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd1n2 th1 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd1n1 th1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd1p2 th1 b2 d1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd1p1 d1a b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd0n2 th0 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd0n1 th0 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd0n0 th0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate, speed does not matter
xd0p2 th0 b2 d0a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd0p1 d0a b1 d0b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter
xd0p0 d0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate, speed does not matter

* capacitor bank, gate on th<i>, source and drain on the ring node
xmc6p1 p1 th6 p1 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ group 6: one band step of 1.11, width set by simulation
xmc6n1 n1 th6 n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches group 6 on p1
xmc6p2 p2 th6 p2 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches group 6 on p1
xmc6n2 n2 th6 n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches group 6 on p1
xmc6p3 p3 th6 p3 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches group 6 on p1
xmc6n3 n3 th6 n3 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches group 6 on p1
xmc6outp outp th6 outp vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches group 6 on p1
xmc6outn outn th6 outn vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches group 6 on p1
xmc5p1 p1 th5 p1 vss sky130_fd_pr__nfet_01v8_lvt w=3.41 l=2 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ group 5: one band step of 1.11, width set by simulation
xmc5n1 n1 th5 n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.41 l=2 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ matches group 5 on p1
xmc5p2 p2 th5 p2 vss sky130_fd_pr__nfet_01v8_lvt w=3.41 l=2 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ matches group 5 on p1
xmc5n2 n2 th5 n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.41 l=2 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ matches group 5 on p1
xmc5p3 p3 th5 p3 vss sky130_fd_pr__nfet_01v8_lvt w=3.41 l=2 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ matches group 5 on p1
xmc5n3 n3 th5 n3 vss sky130_fd_pr__nfet_01v8_lvt w=3.41 l=2 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ matches group 5 on p1
xmc5outp outp th5 outp vss sky130_fd_pr__nfet_01v8_lvt w=3.41 l=2 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ matches group 5 on p1
xmc5outn outn th5 outn vss sky130_fd_pr__nfet_01v8_lvt w=3.41 l=2 ad=0.9889 as=0.9889 pd=7.4 ps=7.4 $ matches group 5 on p1
xmc4p1 p1 th4 p1 vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=2 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ group 4: one band step of 1.11, width set by simulation
xmc4n1 n1 th4 n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=2 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ matches group 4 on p1
xmc4p2 p2 th4 p2 vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=2 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ matches group 4 on p1
xmc4n2 n2 th4 n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=2 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ matches group 4 on p1
xmc4p3 p3 th4 p3 vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=2 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ matches group 4 on p1
xmc4n3 n3 th4 n3 vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=2 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ matches group 4 on p1
xmc4outp outp th4 outp vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=2 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ matches group 4 on p1
xmc4outn outn th4 outn vss sky130_fd_pr__nfet_01v8_lvt w=3.55 l=2 ad=1.0295 as=1.0295 pd=7.68 ps=7.68 $ matches group 4 on p1
xmc3p1 p1 th3 p1 vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2 ad=1.1397 as=1.1397 pd=8.44 ps=8.44 $ group 3: one band step of 1.11, width set by simulation
xmc3n1 n1 th3 n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2 ad=1.1397 as=1.1397 pd=8.44 ps=8.44 $ matches group 3 on p1
xmc3p2 p2 th3 p2 vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2 ad=1.1397 as=1.1397 pd=8.44 ps=8.44 $ matches group 3 on p1
xmc3n2 n2 th3 n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2 ad=1.1397 as=1.1397 pd=8.44 ps=8.44 $ matches group 3 on p1
xmc3p3 p3 th3 p3 vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2 ad=1.1397 as=1.1397 pd=8.44 ps=8.44 $ matches group 3 on p1
xmc3n3 n3 th3 n3 vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2 ad=1.1397 as=1.1397 pd=8.44 ps=8.44 $ matches group 3 on p1
xmc3outp outp th3 outp vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2 ad=1.1397 as=1.1397 pd=8.44 ps=8.44 $ matches group 3 on p1
xmc3outn outn th3 outn vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2 ad=1.1397 as=1.1397 pd=8.44 ps=8.44 $ matches group 3 on p1
xmc2p1 p1 th2 p1 vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.2122 as=1.2122 pd=8.94 ps=8.94 $ group 2: one band step of 1.11, width set by simulation
xmc2n1 n1 th2 n1 vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.2122 as=1.2122 pd=8.94 ps=8.94 $ matches group 2 on p1
xmc2p2 p2 th2 p2 vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.2122 as=1.2122 pd=8.94 ps=8.94 $ matches group 2 on p1
xmc2n2 n2 th2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.2122 as=1.2122 pd=8.94 ps=8.94 $ matches group 2 on p1
xmc2p3 p3 th2 p3 vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.2122 as=1.2122 pd=8.94 ps=8.94 $ matches group 2 on p1
xmc2n3 n3 th2 n3 vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.2122 as=1.2122 pd=8.94 ps=8.94 $ matches group 2 on p1
xmc2outp outp th2 outp vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.2122 as=1.2122 pd=8.94 ps=8.94 $ matches group 2 on p1
xmc2outn outn th2 outn vss sky130_fd_pr__nfet_01v8_lvt w=4.18 l=2 ad=1.2122 as=1.2122 pd=8.94 ps=8.94 $ matches group 2 on p1
xmc1p1 p1 th1 p1 vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=2 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ group 1: one band step of 1.11, width set by simulation
xmc1n1 n1 th1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=2 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ matches group 1 on p1
xmc1p2 p2 th1 p2 vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=2 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ matches group 1 on p1
xmc1n2 n2 th1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=2 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ matches group 1 on p1
xmc1p3 p3 th1 p3 vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=2 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ matches group 1 on p1
xmc1n3 n3 th1 n3 vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=2 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ matches group 1 on p1
xmc1outp outp th1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=2 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ matches group 1 on p1
xmc1outn outn th1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=2 ad=1.3398 as=1.3398 pd=9.82 ps=9.82 $ matches group 1 on p1
xmc0p1 p1 th0 p1 vss sky130_fd_pr__nfet_01v8_lvt w=5.17 l=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92 $ group 0: one band step of 1.11, width set by simulation
xmc0n1 n1 th0 n1 vss sky130_fd_pr__nfet_01v8_lvt w=5.17 l=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92 $ matches group 0 on p1
xmc0p2 p2 th0 p2 vss sky130_fd_pr__nfet_01v8_lvt w=5.17 l=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92 $ matches group 0 on p1
xmc0n2 n2 th0 n2 vss sky130_fd_pr__nfet_01v8_lvt w=5.17 l=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92 $ matches group 0 on p1
xmc0p3 p3 th0 p3 vss sky130_fd_pr__nfet_01v8_lvt w=5.17 l=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92 $ matches group 0 on p1
xmc0n3 n3 th0 n3 vss sky130_fd_pr__nfet_01v8_lvt w=5.17 l=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92 $ matches group 0 on p1
xmc0outp outp th0 outp vss sky130_fd_pr__nfet_01v8_lvt w=5.17 l=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92 $ matches group 0 on p1
xmc0outn outn th0 outn vss sky130_fd_pr__nfet_01v8_lvt w=5.17 l=2 ad=1.4993 as=1.4993 pd=10.92 ps=10.92 $ matches group 0 on p1

.ends vco
