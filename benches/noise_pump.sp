* pump output noise with up and down both on, as during the reset pulse in lock
.param vdd=1.8 vctrl=0.8 d0=1.8 d1=1.8 d2=1.8 d3=0
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vd0 d0 0 {d0}
vd1 d1 0 {d1}
vd2 d2 0 {d2}
vd3 d3 0 {d3}
xbias vdd icp_bias ivco ibuf1 ibuf2 iamp vdd 0 bias
vicp icp_bias icp 0
xcp vdd 0 vdd 0 d0 d1 d2 d3 icp iamp vctrl vdd 0 cp
* the ring and buffers are absent, so their bias currents end in diodes
xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf1 ibuf1 ibuf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbuf2 ibuf2 ibuf2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vctrl held at the lock point and read through a meter
vhold hold 0 {vctrl}
vmeter hold vctrl 0
bsense sense 0 v=i(vmeter)
vac ac_in 0 dc 0 ac 1
rac ac_in 0 1k noisy=0

* the default solver, since klu gives wrong noise
.options sparse
.control
set num_threads=1
set filetype=ascii
op
write pump_op.raw
noise v(sense) vac dec 5 1k 1g 1
setplot noise1
write pump_noise.raw
.endc
.end
