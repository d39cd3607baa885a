* loop filter noise at vctrl with the pump open
.param vctrl=0.8
.include header.spice
.include cells.spice

xlpf vctrl vc1 0 lpf
* a noiseless 1 Tohm path sets the operating point; its pole lies far below 10 kHz
vbias bias 0 {vctrl}
rbias bias vctrl 1e12 noisy=0
vac ac_in 0 dc 0 ac 1
rac ac_in 0 1k noisy=0

* the default solver, since klu gives wrong noise
.options sparse
.control
set num_threads=1
set filetype=ascii
noise v(vctrl) vac dec 5 1k 1g 1
setplot noise1
write filter_noise.raw
.endc
.end
