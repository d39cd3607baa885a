* output buffers' input pairs at balance, inputs at the ring's common mode
.param vdd=1.8 cm=1.15
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias
* the ring and the pump are absent, so their bias currents end in diodes
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm cm 0 dc {cm} ac 1
xclk cm cm ibuf1 clk_out vdd 0 obuf
cclk clk_out 0 100f
xdiv cm cm ibuf2 div_clk vdd 0 obuf
cw_div_clk div_clk 0 8f

* the default solver, since klu gives wrong noise
.options sparse
.control
set num_threads=1
set filetype=ascii
op
write obuf_op.raw
noise v(xclk.a1, xclk.b1) vcm dec 10 1k 100g 1
setplot noise1
write obuf_clock.raw
noise v(xdiv.a1, xdiv.b1) vcm dec 10 1k 100g 1
setplot noise3
write obuf_divider.raw
.endc
.end
