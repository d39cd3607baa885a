* tracking integrator's output current noise in tracking mode, vtrk held at its preset and read through a meter
.param vdd=1.8 vctrl=0.9 vtrk=0.9
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vvctrl vctrl 0 {vctrl}
ven trk_en 0 {vdd}
vpre trk_pre 0 0
xtrk vctrl trk_en trk_pre vtrk vdd 0 trk
vhold hold 0 {vtrk}
vmeter hold vtrk 0
bsense sense 0 v=i(vmeter)
vac ac_in 0 dc 0 ac 1
rac ac_in 0 1k noisy=0

* the default solver, since klu gives wrong noise
.options sparse
.control
set num_threads=1
set filetype=ascii
op
write trk_op.raw
noise v(sense) vac dec 5 1k 1g 1
setplot noise1
write trk_noise.raw
.endc
.end
