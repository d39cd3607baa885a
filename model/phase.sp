* julock phase-domain view: detector and pump as their average gain, oscillator as a phase integrator
* the deck loads build/osdi/filter.osdi with pre_osdi and sets every ph_ parameter
.subckt julock_phase phase_in phase_fb

* dual detector and pump, icp/pi per radian into vctrl
gdetector 0 vctrl phase_in phase_fb {ph_icp / 3.14159265358979}

* filter and the ring's input load
nfilter vctrl vc1 0 phase_filter
.model phase_filter filter (rs={ph_r} c1={ph_c1} c2={ph_c2})
cvco vctrl 0 {ph_cvco}
* no dc path is left at vc1 or the integrator, so these hold the operating point
rhold_vc1 vc1 0 1e15
rhold_out phase_out 0 1e15

* oscillator phase in radians, and the divider
gvco 0 phase_out vctrl 0 {6.28318530717959 * ph_kvco}
cintegrate phase_out 0 1
edivider phase_fb 0 phase_out 0 {1 / ph_n}
.ends julock_phase
