* output noise of one gate of an edge path, its input held at the gate's switching point
.param vdd=1.8 trip=0.9
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
rref ref_in 0 50
xrefbuf ref_in ref vdd 0 refbuf
cw_ref ref 0 8f
* the detector's input load
cref_load ref 0 20f
vclk clk 0 0
vrst rst 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
xdiv clk rst p0 p1 p2 s0 s1 fb fpre vdd 0 div
cw_fb fb 0 8f
cfpre fpre 0 5f

* the held input, the gate's other inputs at their level during the edge, and the gate's output
vhold xrefbuf.n1 0 dc {trip} ac 1
* held during the edge: none
bout out 0 v=v(xrefbuf.n2)

* the default solver, since klu gives wrong noise
.options sparse
.dc vhold 0 {vdd} 5m
.control
set num_threads=1
set filetype=ascii
run
meas dc trip find v(xrefbuf.n1) when v(out)=0.9
alter vhold dc = trip
op
write stage_op.raw
noise v(out) vhold dec 10 1k 100g 1
setplot noise1
write stage_noise.raw
.endc
.end
