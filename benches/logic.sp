* julock logic bench: the control logic in d_cosim closed around the model's event view
* run from the project's root after make osdi cosim; benches/logic.py runs every script

.control
pre_osdi build/osdi/vco_div.osdi
pre_osdi build/osdi/filter.osdi
pre_osdi build/osdi/pump.osdi
pre_osdi build/osdi/preset.osdi
.endc

.include model/event.sp
.include model/event_typical.sp

* the logic needs no edge refinement inside the model's outputs
.param ev_tres=0
.param run=0
.param stop_cycles=11000

vdd vdd 0 {ev_vdd}
vref ref_source 0 pulse(0 {ev_vdd} 20n 200p 200p 19.8n 40n)
vrun2 run2 0 {ev_vdd * floor(run / 4)}
vrun1 run1 0 {ev_vdd * (floor(run / 2) - 2 * floor(run / 4))}
vrun0 run0 0 {ev_vdd * (run - 2 * floor(run / 2))}

* harness with the logic; vectors are listed most significant bit first
ain [ref_source fpre fb run2 run1 run0] [dref dfpre dfb drun2 drun1 drun0] sense
.model sense adc_bridge (in_low={ev_vdd / 2} in_high={ev_vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
alogic [dref dfpre dfb drun2 drun1 drun0]
+ [dref_out den dpre dsel1 dsel0 drst dclr db2 db1 db0 dd3 dd2 dd1 dd0 dp2 dp1 dp0 ds1 ds0 dlock dwritten dfinished dfailed]
+ harness
.model harness d_cosim (simulation="build/cosim/julock_cosim.so" delay=10e-12)

* each bridge clears a partial for every pair of its ports at every iteration, so the outputs
* go out in small groups; lock, written and failed stay digital, since the model takes none of them
aclock [dref_out dfinished] [ref finished] drive
asequence [den dpre dsel1 dsel0 drst dclr] [en pre sel1 sel0 rst clr] drive
aband [db2 db1 db0 dd3 dd2 dd1 dd0] [b2 b1 b0 d3 d2 d1 d0] drive
aratio [dp2 dp1 dp0 ds1 ds0] [p2 p1 p0 s1 s0] drive
.model drive dac_bridge (out_low=0 out_high={ev_vdd} t_rise=100e-12 t_fall=100e-12)

xloop ref en pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 fb fpre vdd 0 julock_event

.options method=trap
* the harness prints every result, so only the stop condition's node is kept
.save v(finished)
.tran 100p {stop_cycles * 40n} 0 100p

.control
set num_threads=1
run
.endc

.end
