* julock phase-domain view: detector and pump as their average gain, oscillator as a phase integrator
* the deck loads build/osdi/filter.osdi (and trk.osdi for the ramp) with pre_osdi and sets every ph_ parameter
.subckt julock_phase phase_in phase_fb

* dual detector and pump, icp/pi per radian into vctrl
gdetector 0 vctrl phase_in phase_fb {ph_icp / 3.14159265358979}

* filter and the ring's input load
nfilter vctrl vc1 0 phase_filter
.model phase_filter filter (rs={ph_r} c1={ph_c1} c2={ph_c2})
cvco vctrl 0 {ph_cvco}
* no dc path is left at vc1, vtrk or the integrator, so these hold the operating point
rhold_vc1 vc1 0 1e15
rhold_trk vtrk 0 1e15
rhold_out phase_out 0 1e15

* tracking path, small signal: gm_t into Ct, and vtrk moves the ring by K_t
gtrk 0 vtrk vctrl 0 {ph_gm_t}
ctrk vtrk 0 {ph_ct}

* oscillator phase in radians, and the divider
gvco 0 phase_out vctrl 0 {6.28318530717959 * ph_kvco}
gvco_trk 0 phase_out vtrk 0 {6.28318530717959 * ph_kt}
cintegrate phase_out 0 1
edivider phase_fb 0 phase_out 0 {1 / ph_n}
.ends julock_phase

* the same loop in large signal, for long transients: vctrl and vtrk in volts, the tracking
* integrator's own model with its clamp, and the ring's frequency interpolated between its curves at
* two temperatures (temp in volts is degrees), scaled by M^a; phase_out is the ring's phase less
* N times the reference's
.subckt julock_phase_ramp phase_in temp phase_fb vctrl vtrk
gdetector 0 vctrl phase_in phase_fb {ph_icp / 3.14159265358979}
nfilter vctrl vc1 0 phase_filter
.model phase_filter filter (rs={ph_r} c1={ph_c1} c2={ph_c2})
cvco vctrl 0 {ph_cvco}
rhold_out phase_out 0 1e15

* tracking on throughout
vsupply supply 0 {ph_vdd}
ntrk vctrl supply 0 vtrk supply 0 trk_model
.model trk_model trk (gm_t={ph_gm_t} ct={ph_ct} offset={ph_offset} i_clamp={ph_i_clamp} v_pre={ph_v_pre})

* the deck defines ph_cold(v) and ph_hot(v), each band's curve in units of the target N f_ref, so that
* the loop's small frequency error is not lost against the ring's frequency
bweight weight 0 v = (v(temp) - ph_t_cold) / (ph_t_hot - ph_t_cold)
* M^a = exp(a k (vtrk - v_pre)) within m_low^a to m_high^a
bvco 0 phase_out i = 6.28318530717959 * ph_n * ph_f_ref
+ * (((1 - v(weight)) * ph_cold(v(vctrl)) + v(weight) * ph_hot(v(vctrl)))
+ * min(max(exp(ph_a * ph_k * (v(vtrk) - ph_v_pre)), ph_scale_low), ph_scale_high) - 1)
cintegrate phase_out 0 1
edivider phase_fb 0 phase_out 0 {1 / ph_n}
.ends julock_phase_ramp
