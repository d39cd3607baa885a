* julock logic bench: the control logic in d_cosim closed around the model's event view
* run from the project's root after make osdi cosim; benches/logic.py runs every script

.control
pre_osdi build/osdi/vco_div.osdi
pre_osdi build/osdi/filter.osdi
pre_osdi build/osdi/pump.osdi
pre_osdi build/osdi/preset.osdi
pre_osdi build/osdi/trk.osdi
pre_osdi build/osdi/step_limit.osdi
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

* M against its preset: within 0.5% (a count of the search window), more than 2% and 10% away,
* and at either end of its range
bpreset m_preset 0 v={ev_vdd} * (abs(v(vtrk) - {ev_v_pre}) < {ln(1.005) / ev_k} ? 1 : 0)
baway m_away 0 v={ev_vdd} * (abs(v(vtrk) - {ev_v_pre}) > {ln(1.02) / ev_k} ? 1 : 0)
bmoved m_moved 0 v={ev_vdd} * (abs(v(vtrk) - {ev_v_pre}) > {ln(1.1) / ev_k} ? 1 : 0)
brail m_rail 0 v={ev_vdd} * (v(vtrk) < {ev_v_pre + ln(ev_m_low * 1.001) / ev_k}
+ || v(vtrk) > {ev_v_pre + ln(ev_m_high / 1.001) / ev_k} ? 1 : 0)

* harness with the logic; vectors are listed most significant bit first
ain [ref_source fpre fb run2 run1 run0] [dref dfpre dfb drun2 drun1 drun0] sense
amultiplier [m_preset m_away m_moved m_rail] [dm_preset dm_away dm_moved dm_rail] sense
.model sense adc_bridge (in_low={ev_vdd / 2} in_high={ev_vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
alogic [dref dfpre dfb dm_preset dm_away dm_moved dm_rail drun2 drun1 drun0]
+ [dref_out den dpre dsel1 dsel0 drst dclr db2 db1 db0 dd3 dd2 dd1 dd0 dp2 dp1 dp0 ds1 ds0
+ dtrk_en dtrk_pre dheat dcoarse dlock dwritten dfinished dfailed]
+ harness
.model harness d_cosim (simulation="build/cosim/julock_cosim.so" delay=10e-12)

* each bridge clears a partial for every pair of its ports at every iteration, so the outputs
* go out in small groups; lock, written and failed stay digital, since the model takes none of them
aclock [dref_out dfinished] [ref finished] drive
asequence [den dpre dsel1 dsel0 drst dclr] [en pre sel1 sel0 rst clr] drive
aband [db2 db1 db0 dd3 dd2 dd1 dd0] [b2 b1 b0 d3 d2 d1 d0] drive
aratio [dp2 dp1 dp0 ds1 ds0] [p2 p1 p0 s1 s0] drive
atrack [dtrk_en dtrk_pre dcoarse] [trk_en trk_pre coarse] drive
.model drive dac_bridge (out_low=0 out_high={ev_vdd} t_rise=100e-12 t_fall=100e-12)

* the die heats over 20 us, and the ring then runs 5% slower at every vctrl and M. vco_div scales
* its rate linearly with its enable between 0.45 and 0.55 of the supply, so the heat moves that level
aheat [dheat] [heat] warm
.model warm dac_bridge (out_low=0 out_high=1 t_rise=20e-6 t_fall=20e-6)
bheat en_ring 0 v=v(en) * (0.55 - 0.005 * v(heat))

xloop ref en_ring pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 trk_en trk_pre fb fpre vtrk vdd 0
+ julock_event

* 100 ps steps but where the harness asks for the coarse step, in the middle of a long reference stop
nstep coarse vdd 0 step_model
.model step_model step_limit (fine=100e-12)

.options method=trap
* the harness prints every result, so only the stop condition's node is kept
.save v(finished)
.tran 100p {stop_cycles * 40n} 0 2n

.control
set num_threads=1
run
.endc

.end
