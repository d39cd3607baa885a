.subckt vco vctrl b0 b1 b2 ivco outp outn vdd vss

* v-to-i
xmdi ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ terminates the 20 uA from bias, l 8 for low flicker
* the floor filter settles in about 1 us after the bias cell turns on
xmflo vi ivf vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 5 times mdi, a 100 uA floor that the 1:1 mirror passes to each tail keeps the ring running
xrflt ivco ivf vss sky130_fd_pr__res_high_po_0p35 l=288 $ 320 kohm with 3.6 pf, a 140 khz corner that keeps the bias cell's flicker off the floor
xcflt1 ivf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter capacitor
xcflt2 ivf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter capacitor
xmvi vi vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ wide low vt, conducts from the bottom of the control range, 10/3 of the former 60 um with the current
xrs vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ ten in parallel, 1.33 kohm sets the control gain at a tail's current
xrs2 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrs3 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrs4 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrs5 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrs6 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrs7 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrs8 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrs9 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrs10 vs vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ parallel to rs
xrf vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ ten in parallel, 3.15 kohm floor current, scales as 1/r like the control gain
xrf2 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xrf3 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xrf4 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xrf5 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xrf6 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xrf7 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xrf8 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xrf9 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xrf10 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ parallel to rf
xmpi vi vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=0.75 nf=9 ad=21.75 as=21.75 pd=152.9 ps=152.9 $ a tail's current, about 670 uA at mid-range, l 0.75 keeps the vi pole above 100 mhz
xmpo vbn vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=0.75 nf=9 ad=21.75 as=21.75 pd=152.9 ps=152.9 $ copies mpi 1:1
xmbn vbn vbn vbns vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ tail reference equal to a tail, so that its flicker reaches each tail 1:1
xrbn1 vbns vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ two in parallel, 65 ohm, the same degeneration as under each tail
xrbn2 vbns vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ parallel to rbn1

* ring, four stages, crossed from outp outn back to stage 1
* each tail's source is degenerated, so its drain keeps the name tail<i> and its source is tail<i>s
xmt1 tail1 vbn tail1s vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ l 0.5 for lower flicker, w/l of the former 0.3 um tail keeps its headroom
xrt1a tail1s vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ two in parallel, 65 ohm, gm r of about 0.8 divides the mirror's flicker current by 1.8 for a 55 mv drop
xrt1b tail1s vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ parallel to rt1a
xma1 n1 outn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ low vt and 2x min l, gain 2.6 over the load
xmb1 p1 outp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmla1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ low vt diode lifts the common mode to about 1 v
xmlb1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmt2 tail2 vbn tail2s vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ matches mt1
xrt2a tail2s vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ matches rt1a
xrt2b tail2s vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ parallel to rt2a
xma2 n2 p1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmb2 p2 n1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmla2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmlb2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmt3 tail3 vbn tail3s vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ matches mt1
xrt3a tail3s vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ matches rt1a
xrt3b tail3s vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ parallel to rt3a
xma3 n3 p2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmb3 p3 n2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.3 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches ma1
xmla3 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmlb3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches mla1
xmt4 tail4 vbn tail4s vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ matches mt1
xrt4a tail4s vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ matches rt1a
xrt4b tail4s vss vss sky130_fd_pr__res_high_po_5p73 l=1 $ parallel to rt4a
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
