.subckt obuf inp inn ibuf out vdd vss

* bias
xbias ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ terminates the 20 uA from bias
xtail tail ibuf vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 8x the diode, 160 uA

* input pair with resistor loads
xin1 a1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ low vt keeps the tail out of deep triode at the ring's common mode; area for 5 mV sigma
xin2 b1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches xin1
xra vdd a1 vss sky130_fd_pr__res_high_po w=0.5 l=16 $ 11 kohm: half the tail puts a1 near the inverter threshold
xrb vdd b1 vss sky130_fd_pr__res_high_po w=0.5 l=16 $ matches xra

* inverters with a cross-coupled pair, a and b sides equal
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small n of a 1:4 inverter
xa2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:4 raises the threshold toward a1's mid level
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xa2n
xb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa2p
xka2n a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7x xa2n: pulls a2 and b2 together yet cannot hold them against a small input
xka2p a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 2.4x xka2n
xkb2n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matches xka2n
xkb2p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches xka2p

xa3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 into the driver
xa3p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2.4x n for equal edges
xb3n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xa3n
xb3p b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ matches xa3p
xka3n a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second cross-coupled pair removes what the first leaves
xka3p a3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as strong as xa3p
xkb3n b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xka3n
xkb3p b3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ matches xka3p

* driver, and a dummy that loads b3 as the driver loads a3
xdrvn out a3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ about 70 ps rise and 55 ps fall, 20 to 80%, into 100 fF
xdrvp out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.828 pd=14.16 ps=21.24 $ 2.2x n: equal delays to the 50% level, which centres the duty
xdumn dummy b3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ copy of xdrvn
xdump dummy b3 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.828 pd=14.16 ps=21.24 $ copy of xdrvp
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, near the divider copy's load, so the dummy's edges and Miller charge on b3 follow the driver's; left at its 2 fF of wire, its edge took ngspice half again the Newton iterations at ff and -40 C

* wire estimates
cw_a1 a1 vss 3f
cw_b1 b1 vss 3f
cw_a2 a2 vss 2f
cw_b2 b2 vss 2f
cw_a3 a3 vss 2f
cw_b3 b3 vss 2f
cw_dummy dummy vss 2f
cw_out out vss 5f
.ends obuf
