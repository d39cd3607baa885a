* julock event view: behavioural detector, pump, filter, preset, tracking path, oscillator and divider
* the deck loads build/osdi/{vco_div,filter,pump,preset,trk}.osdi with pre_osdi and sets every ev_ parameter
.subckt julock_event ref en pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 trk_en trk_pre fb fpre vtrk
+ vdd vss

* ngspice drops the first parameter of an osdi model card written name(..., so every card has a space there

* detector inputs
aref [ref fb clr] [refd fbd clrd] sense
.model sense adc_bridge (in_low={ev_vdd/2} in_high={ev_vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* rising detector
ahigh high pullup
.model pullup d_pullup (load=0)
aupr high refd null resetr upr nupr flop
adnr high fbd null resetr dnr ndnr flop
abothr [upr dnr] bothr both
aresetr [bothr clrd] resetr either

* falling detector on inverted inputs
arefn refd refn invert
afbn fbd fbn invert
aupf high refn null resetf upf nupf flop
adnf high fbn null resetf dnf ndnf flop
abothf [upf dnf] bothf both
aresetf [bothf clrd] resetf either

aup [upr upf] up either
adn [dnr dnf] dn either

* the and gate carries the reset path, so up and dn overlap by the measured reset pulse
.model flop d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model both d_and (rise_delay={max(ev_treset - 3e-12, 1e-12)} fall_delay=1e-12)
.model invert d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model either d_or (rise_delay=1e-12 fall_delay=1e-12)

* pump
alevel [up dn] [upa dna] level
.model level dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
npump upa dna d0 d1 d2 d3 vctrl vdd vss pump_model
.model pump_model pump (icp_0={ev_icp0} icp_1={ev_icp1} icp_2={ev_icp2} icp_3={ev_icp3} icp_4={ev_icp4}
+ icp_5={ev_icp5} icp_6={ev_icp6} icp_7={ev_icp7} icp_8={ev_icp8} icp_9={ev_icp9} icp_10={ev_icp10}
+ icp_11={ev_icp11} icp_12={ev_icp12} icp_13={ev_icp13} icp_14={ev_icp14} icp_15={ev_icp15})

* filter, preset and the ring's input load
nfilter vctrl vc1 vss filter_model
.model filter_model filter (rs={ev_r} c1={ev_c1} c2={ev_c2})
npreset vctrl vc1 pre sel0 sel1 vdd vss preset_model
.model preset_model preset (ron={ev_ron} ron_vctrl={ev_ron_vctrl})
cvco vctrl vss {ev_cvco}

* tracking integrator
ntrk vctrl trk_en trk_pre vtrk vdd vss trk_model
.model trk_model trk (gm_t={ev_gm_t} ct={ev_ct} offset={ev_trk_offset} i_clamp={ev_i_clamp} v_pre={ev_v_pre}
+ r_pre={ev_r_pre})

* oscillator, buffers and divider
nring vctrl vtrk en rst b0 b1 b2 p0 p1 p2 s0 s1 fb fpre vdd vss ring_model
.model ring_model vco_div (vlow={ev_vlow} vhigh={ev_vhigh}
+ f0_0={ev_f0_0} f0_1={ev_f0_1} f0_2={ev_f0_2} f0_3={ev_f0_3} f0_4={ev_f0_4} f0_5={ev_f0_5} f0_6={ev_f0_6}
+ f1_0={ev_f1_0} f1_1={ev_f1_1} f1_2={ev_f1_2} f1_3={ev_f1_3} f1_4={ev_f1_4} f1_5={ev_f1_5} f1_6={ev_f1_6}
+ f2_0={ev_f2_0} f2_1={ev_f2_1} f2_2={ev_f2_2} f2_3={ev_f2_3} f2_4={ev_f2_4} f2_5={ev_f2_5} f2_6={ev_f2_6}
+ f3_0={ev_f3_0} f3_1={ev_f3_1} f3_2={ev_f3_2} f3_3={ev_f3_3} f3_4={ev_f3_4} f3_5={ev_f3_5} f3_6={ev_f3_6}
+ f4_0={ev_f4_0} f4_1={ev_f4_1} f4_2={ev_f4_2} f4_3={ev_f4_3} f4_4={ev_f4_4} f4_5={ev_f4_5} f4_6={ev_f4_6}
+ f5_0={ev_f5_0} f5_1={ev_f5_1} f5_2={ev_f5_2} f5_3={ev_f5_3} f5_4={ev_f5_4} f5_5={ev_f5_5} f5_6={ev_f5_6}
+ f6_0={ev_f6_0} f6_1={ev_f6_1} f6_2={ev_f6_2} f6_3={ev_f6_3} f6_4={ev_f6_4} f6_5={ev_f6_5} f6_6={ev_f6_6}
+ f7_0={ev_f7_0} f7_1={ev_f7_1} f7_2={ev_f7_2} f7_3={ev_f7_3} f7_4={ev_f7_4} f7_5={ev_f7_5} f7_6={ev_f7_6}
+ lock_band={ev_lock_band} lock_v={ev_lock_v} lock_f={ev_lock_f} lock_k={ev_lock_k}
+ k={ev_k} v_pre={ev_v_pre} m_low={ev_m_low} m_high={ev_m_high} a={ev_a}
+ tdiv={ev_tdiv} tpre={ev_tpre} tedge={ev_tedge} tres={ev_tres})
.ends julock_event
