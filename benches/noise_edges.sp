* edges of the reference path, the detector's reset pulse and the divider's output
.param vdd=1.8 period=40n edge=200p clock=1.25n cm=1.1 swing=0.18 stop=100n
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* reference through 50 ohm, and a feedback clock in step with the buffered reference
vref ref_source 0 pulse(0 {vdd} 2n {edge} {edge} {period / 2 - edge} {period})
rref ref_source ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
vfb fb_source 0 pulse(0 {vdd} 2.15n 100p 100p {period / 2 - 100p} {period})
rfb fb_source fb 200
* both detectors are cleared before the first edge, whatever state the operating point left them in
vclr clr 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xdpfd ref fb clr up upb dn dnb vdd 0 dpfd
cw_ref ref 0 8f
cw_fb fb 0 8f
cup up 0 4f
cupb upb 0 4f
cdn dn 0 4f
cdnb dnb 0 4f

* divider by 32, clocked by its output buffer copy from an 800 MHz sine of the ring's swing,
* released from reset after 3 ns
xbias vdd icp ivco ibuf1 ibuf2 iamp vdd 0 bias
* the other bias currents end in diodes
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibuf1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vringp ring_p 0 sin({cm} {swing} {1 / clock} 0.5n)
vringn ring_n 0 sin({cm} {swing} {1 / clock} {0.5n + clock / 2})
xfeed ring_p ring_n ibuf2 clk vdd 0 obuf
vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
xdiv clk rst p0 p1 p2 s0 s1 div_fb fpre vdd 0 div
cw_div_fb div_fb 0 8f
cfpre fpre 0 5f

.options method=trap
.tran 10p {stop} 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata edges.dat v(ref_in) v(xrefbuf.n1) v(xrefbuf.n2) v(xrefbuf.n3) v(ref) v(up) v(dn) v(xdiv.xtg.s) v(xdiv.fbq) v(xdiv.fbb) v(div_fb) v(xfeed.a2) v(xfeed.a3) v(clk) v(xdiv.xq4.y) v(xdiv.p4) v(xdiv.pclkb) v(xdiv.pclk)
.endc
.end
