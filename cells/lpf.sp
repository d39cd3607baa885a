.subckt lpf vctrl vc1 vss

* series resistor, two equal halves
xr1 vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=92.2 $ 21.5k each, 43.0k at tt; 1.41 um keeps edge variation small
xr2 mid vc1 vss sky130_fd_pr__res_high_po w=1.41 l=92.2 $ second half of the 43k

* c1, 22 units of 1.82 pf
* the bottom plates (c1 pins, metal 3) go to vss so that their substrate capacitance loads no signal node
xc1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um is the generator's largest side; 22 units give 40.0 pf at tt
xc1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_12 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_13 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_14 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_15 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_16 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_17 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_18 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_19 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_20 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_21 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit
xc1_22 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ c1 unit

* ripple capacitor
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35 $ 1.30 pf at tt, c1/30

cw_vctrl vctrl vss 20f
cw_vc1 vc1 vss 15f
cw_mid mid vss 2f
.ends lpf
