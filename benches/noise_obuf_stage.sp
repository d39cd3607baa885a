* output noise of one converter stage of an output buffer copy, its input held at the stage's switching point
.param vdd=1.8 cm=1.1 split=0.2 ibuf1=0.6 ibuf2=0.6 trip=0.9
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
* the bias cell's start-up sends every point of a sweep to gmin stepping, so the copies' bias gates
* are held at the levels it gives in the pair deck; the stages after the pair do not use them
vibuf1 ibuf1 0 dc {ibuf1}
vibuf2 ibuf2 0 dc {ibuf2}
* the inputs sit apart about the ring's common mode, so that the latches left free settle in one
* state; the stage under test has all its inputs held
vinp inp 0 dc {cm + split / 2}
vinn inn 0 dc {cm - split / 2}
xclk inp inn ibuf1 clk_out vdd 0 obuf
cclk clk_out 0 100f
xfeed inp inn ibuf2 clk vdd 0 obuf

* the divider, the feed copy's load
vrst rst 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
xdiv clk rst p0 p1 p2 s0 s1 fb fpre vdd 0 div

* the held input, the cross-coupled partner at mid-supply, and the stage's output
vhold xclk.a1 0 dc {trip} ac 1
* held during the edge: none
bout out 0 v=v(xclk.a2)

* the default solver, since klu gives wrong noise
.options sparse
.dc vhold 0 {vdd} 5m
.control
set num_threads=1
set filetype=ascii
run
meas dc trip find v(xclk.a1) when v(out)=0.9
alter vhold dc = trip
op
write stage_op.raw
noise v(out) vhold dec 10 1k 100g 1
setplot noise1
write stage_noise.raw
.endc
.end
