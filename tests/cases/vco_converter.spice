* a vco cell as an extraction lists it: the degenerated ring and tail reference, then the
* converter, the multiplier and the band, renumbered, fingers apart, some drains and sources
* swapped, two ladder stretches through taps that the extraction leaves unnamed, and wiring
* capacitors
.subckt vco vctrl vtrk b0 b1 b2 ivco outp outn vdd vss
X0 vbn vbn vbns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 vbns vbn vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 tail1 vbn tail1s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 tail1 vbn tail1s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X4 n1 outn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X5 n1 outn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X6 p1 outp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X7 p1 outp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X8 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X9 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X10 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X11 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X12 tail2 vbn tail2s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X13 tail2 vbn tail2s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X14 n2 p1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X15 tail2 p1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X16 p2 n1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X17 p2 n1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X18 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X19 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X20 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X21 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X22 tail3 vbn tail3s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X23 tail3s vbn tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X24 n3 p2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X25 n3 p2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X26 p3 n2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X27 p3 n2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X28 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X29 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X30 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X31 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X32 tail4 vbn tail4s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X33 tail4 vbn tail4s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X34 outn p3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X35 outn p3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X36 outp n3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X37 outp n3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X38 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X39 vdd outn outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X40 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X41 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X42 p1 th3 p1 vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2
X43 vbns vss vss sky130_fd_pr__res_high_po_5p73 l=0.5
X44 vss vbns vss sky130_fd_pr__res_high_po_5p73 l=0.5
X45 tail1s vss vss sky130_fd_pr__res_high_po_5p73 l=0.5
X46 vss tail1s vss sky130_fd_pr__res_high_po_5p73 l=0.5
X47 tail2s vss vss sky130_fd_pr__res_high_po_5p73 l=0.5
X48 vss tail2s vss sky130_fd_pr__res_high_po_5p73 l=0.5
X49 tail3s vss vss sky130_fd_pr__res_high_po_5p73 l=0.5
X50 vss tail3s vss sky130_fd_pr__res_high_po_5p73 l=0.5
X51 tail4s vss vss sky130_fd_pr__res_high_po_5p73 l=0.5
X52 vss tail4s vss sky130_fd_pr__res_high_po_5p73 l=0.5
X60 vi vctrl vs1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5
X61 vs1 vctrl vi vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5
X62 vs1 vss vss sky130_fd_pr__res_high_po_1p41 l=14.6
X63 vi k80 vs3 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5
X64 vss vs3 vss sky130_fd_pr__res_high_po_1p41 l=7.6
X65 vy k50 vs2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5
X66 vys vy vy vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2
X67 vdd vys vss sky130_fd_pr__res_high_po_1p41 l=1.835
X68 vi vy vys2 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2
X69 vi vi vis vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X70 vdd vis vss sky130_fd_pr__res_high_po_5p73 l=2.305
X71 vdd net_n1_2 vss sky130_fd_pr__res_high_po_0p35 l=4
X72 net_n1_2 k80 vss sky130_fd_pr__res_high_po_0p35 l=4
X73 k80 net_n3_4 vss sky130_fd_pr__res_high_po_0p35 l=4
X74 net_n3_4 net_n5_6 vss sky130_fd_pr__res_high_po_0p35 l=4
X75 net_n5_6 k50 vss sky130_fd_pr__res_high_po_0p35 l=4
X76 t20 t30 vss sky130_fd_pr__res_high_po_0p35 l=4
X77 vbn vi mlfs vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X78 vdd mlfs vss sky130_fd_pr__res_high_po_5p73 l=2.341
X79 ml20s vi pl20 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X80 pl20 t20 vbn vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X81 vss vtrk pl20 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X82 pf vi mpfs vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X83 vf t30 pf vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X84 vfd t60 vf vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1
X85 vfd vf vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5
X86 pu50 vf vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5
X87 vu vtrk pu50 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1
X88 vdd t50 pu50 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1
X89 vu vu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
X90 pu vu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
X91 vbn t40 pu vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X92 cms vbn cmp vss sky130_fd_pr__nfet_01v8 w=15.625 l=0.5
X93 vss cms vss sky130_fd_pr__res_high_po_1p41 l=1.657
X94 vq ivco vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=8
X95 vq t60 crs vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5
X96 crs vss vss sky130_fd_pr__res_high_po_0p35 l=13.5
X97 cqs vq vq vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X98 vdd cqs2 vss sky130_fd_pr__res_high_po_5p73 l=5
X99 vu cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
X100 ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=8 l=8
X101 th6 b2 d6a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X102 vdd b1 th6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X103 p1 th6 p1 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2
Cw0 vi vbn 1.2e-15
Cw1 pl20 vss 2.5e-15
.ends
