* ring devices of the vco cell as an extraction lists them: renumbered, fingers apart,
* some with drain and source swapped, and a bank device that belongs to no ring device
.subckt vco vctrl b0 b1 b2 ivco outp outn vdd vss
X0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 vss vbn vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X4 n1 outn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X5 n1 outn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X6 p1 outp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X7 p1 outp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X8 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X9 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X10 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X11 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X12 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X13 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X14 n2 p1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X15 tail2 p1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X16 p2 n1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X17 p2 n1 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X18 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X19 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X20 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X21 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X22 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X23 vss vbn tail3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X24 n3 p2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X25 n3 p2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X26 p3 n2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X27 p3 n2 tail3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X28 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X29 n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X30 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X31 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X32 tail4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X33 tail4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X34 outn p3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X35 outn p3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X36 outp n3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X37 outp n3 tail4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X38 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X39 vdd outn outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X40 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X41 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X42 p1 th3 p1 vss sky130_fd_pr__nfet_01v8_lvt w=3.93 l=2
.ends
