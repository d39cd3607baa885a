* ring device noise at one bias point of the cycle, every ring node held at its waveform value
.param vdd=1.8 vctrl=0.8 b0=1.8 b1=0 b2=1.8
.param v_p1=1.33 v_n1=0.97 v_p2=1.15 v_n2=1.15 v_p3=0.97 v_n3=1.33 v_outp=1.15 v_outn=1.15
.param v_tail1=0.41 v_tail2=0.55 v_tail3=0.41 v_tail4=0.55
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vvctrl vctrl 0 dc {vctrl} ac 1
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias
vvtrk vtrk 0 dc {vdd / 2} ac 1
xvco vctrl vtrk b0 b1 b2 ivco ring_p ring_n vdd 0 vco
xclk ring_p ring_n ibuf1 clk_out vdd 0 obuf
cclk clk_out 0 100f
xdiv ring_p ring_n ibuf2 div_clk vdd 0 obuf
cw_div_clk div_clk 0 8f
* the pump and its amplifier are absent, so their bias currents end in diodes
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias point: each held node is read through a meter, so a device's noise current reaches the sense outputs whole
vh_p1 h_p1 0 {v_p1}
vs_p1 h_p1 xvco.p1 0
vh_n1 h_n1 0 {v_n1}
vs_n1 h_n1 xvco.n1 0
vh_p2 h_p2 0 {v_p2}
vs_p2 h_p2 xvco.p2 0
vh_n2 h_n2 0 {v_n2}
vs_n2 h_n2 xvco.n2 0
vh_p3 h_p3 0 {v_p3}
vs_p3 h_p3 xvco.p3 0
vh_n3 h_n3 0 {v_n3}
vs_n3 h_n3 xvco.n3 0
vh_outp h_outp 0 {v_outp}
vs_outp h_outp ring_p 0
vh_outn h_outn 0 {v_outn}
vs_outn h_outn ring_n 0
vh_tail1 h_tail1 0 {v_tail1}
vs_tail1 h_tail1 xvco.tail1 0
vh_tail2 h_tail2 0 {v_tail2}
vs_tail2 h_tail2 xvco.tail2 0
vh_tail3 h_tail3 0 {v_tail3}
vs_tail3 h_tail3 xvco.tail3 0
vh_tail4 h_tail4 0 {v_tail4}
vs_tail4 h_tail4 xvco.tail4 0
bsense_ring sense_ring 0 v=i(vs_p1)+i(vs_n1)+i(vs_p2)+i(vs_n2)+i(vs_p3)+i(vs_n3)+i(vs_outp)+i(vs_outn)
bsense_tail sense_tail 0 v=i(vs_tail1)+i(vs_tail2)+i(vs_tail3)+i(vs_tail4)
vac ac_in 0 dc 0 ac 1
rac ac_in 0 1k noisy=0

* the default solver, since klu gives wrong noise
.options sparse
.control
set num_threads=1
set filetype=ascii
op
write ring_op.raw
noise v(sense_ring) vac dec 2 1k 1g 1
setplot noise1
write ring_nodes.raw
noise v(sense_tail) vac dec 2 1k 1g 1
setplot noise3
write ring_tails.raw
noise v(xvco.vbn) vvctrl dec 2 1k 1g 1
setplot noise5
write ring_vbn.raw
noise v(xvco.vbn) vvtrk dec 2 1k 1g 1
setplot noise7
write ring_vtrk.raw
.endc
.end
