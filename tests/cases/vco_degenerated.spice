* ring devices of a degenerated vco cell as an extraction lists them: each tail and the
* reference on a source of its own with two resistors to vss, one tail's drain and source
* swapped, and the converter's resistors to vss, which are no ring devices
.subckt vco vctrl b0 b1 b2 ivco outp outn vdd vss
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
X53 vs1 vss vss sky130_fd_pr__res_high_po_0p35 l=11.5
X54 vi vss vss sky130_fd_pr__res_high_po_0p35 l=28
X55 vi vctrl vs1 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1
.ends
