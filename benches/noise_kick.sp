* ring impulse sensitivity: charge kicks at spread phases of the free-running ring
.param vdd=1.8 vctrl=0.8 b0=1.8 b1=0 b2=1.8 step=6.25p stop=60n
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vvctrl vctrl 0 {vctrl}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias
vvtrk vtrk 0 {vdd / 2}
xvco vctrl vtrk b0 b1 b2 ivco ring_p ring_n vdd 0 vco
xclk ring_p ring_n ibuf1 clk_out vdd 0 obuf
cclk clk_out 0 100f
xdiv ring_p ring_n ibuf2 div_clk vdd 0 obuf
cw_div_clk div_clk 0 8f
* the pump and its amplifier are absent, so their bias currents end in diodes
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kicks, 5 fC triangles two steps wide
ikick_p1 0 xvco.p1 pwl(0 0 29.99375n 0 30n 800u 30.00625n 0)
ikick_n3 0 xvco.n3 pwl(0 0 39.99375n 0 40n 800u 40.00625n 0)
ikick_tail1 0 xvco.tail1 pwl(0 0 49.99375n 0 50n 800u 50.00625n 0)

.ic v(xvco.p1)={0.75 * vdd} v(xvco.n1)={0.45 * vdd}
.options method=trap
.tran {step} {stop} 0 {step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata kick.dat v(ring_p) v(ring_n) v(xvco.p1) v(xvco.n1) v(xvco.p2) v(xvco.n2) v(xvco.p3) v(xvco.n3) v(xvco.tail1) v(xvco.tail2) v(xvco.tail3) v(xvco.tail4) v(xclk.a1) v(xclk.b1) v(xdiv.a1) v(xdiv.b1) v(xclk.a2) v(xclk.a3) v(clk_out)
.endc
.end
