.subckt refbuf in out vdd vss

* input stage at the pad
xm1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small input load for the 50 ohm source
xm1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.69 l=0.15 ad=0.7801 as=0.7801 pd=5.96 ps=5.96 $ p/n ratio puts the threshold at vdd/2, so the duty holds

* delay stages
xm2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.47 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the delay
xm2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.47 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ long channel sets the delay
xm3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.47 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the delay
xm3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.47 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ long channel sets the delay

* output driver
xm4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the detector and the logic clock, about 30 ff
xm4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ p/n ratio as the other stages

cw_in in vss 5f
cw_out out vss 10f
.ends refbuf
