* julock behavioural loop, 2 ns phase step at 800 MHz
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

.param vdd=1.8 icp=9.5u kvco=180meg f0=800meg v0=0.9 fref=25meg

* reference, 2 ns ahead of the first feedback edge at 19.0625 ns
vref ref 0 pulse(0 {vdd} 17.0575n 10p 10p 19.99n 40n)
aref [ref] [refd] clock
.model clock adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* dual detector, the falling one on inverted inputs
ahigh high pullup
.model pullup d_pullup(load=0)
aupr high refd null rstr upr nupr flop
adnr high fbd null rstr dnr ndnr flop
arstr [upr dnr] rstr reset
arefn refd refn invert
afbn fbd fbn invert
aupf high refn null rstf upf nupf flop
adnf high fbn null rstf dnf ndnf flop
arstf [upf dnf] rstf reset
aup [upr upf] up either
adn [dnr dnf] dn either
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model reset d_and(rise_delay=10p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)

* ideal pump
apump [up dn] [upa dna] level
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
bpump 0 vctrl i = icp*(v(upa) - v(dna))

* filter of the kit's parts: 43 kohm, 2 x 20 pf, 1.3 pf
xr vctrl vc1 0 sky130_fd_pr__res_high_po w=0.35 l=42.25
xc1a vc1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=99.7
xc1b vc1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=99.7
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35

* ring: excess phase in ring cycles integrated on a 1 f node, edges from a sine
bphase 0 phase i = kvco*(v(vctrl) - v0)
cphase phase 0 1
rphase phase 0 1e12
bring ring 0 v = sin(2*pi*(f0*time + v(phase)))
aring [ring] [ringd] edge
.model edge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* divide by 32, 50% duty; count 17 holds fb low until the 16th ring edge
adiv ringd fbd divide
.model divide d_fdiv(div_factor=32 high_cycles=16 i_count=17 rise_delay=1p fall_delay=1p)

* fb lag at the detector, from the ring's excess phase
blag lag 0 v = 2n - (v(phase) + 0.25)/f0
bsize size 0 v = abs(v(lag))

.ic v(vctrl)=0.9 v(vc1)=0.9 v(phase)=-0.25
.options method=trap reltol=1e-4

* output files land in the working folder, so run it from build/model
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* adc_bridge sees a crossing at the first time point after it, so the 2 ps step bounds the edge error
tran 50p 8u 0 2p
eprint refd fbd up dn > loop_behavioural_edges.txt

* the first comparison carries the whole step, so its window holds the peak ripple
meas tran ripple pp v(vctrl) from=17n to=37n
* the lag crosses zero and comes back from below, so the last fall of its size counts
meas tran late when v(size)=20p fall=last
let settle = late - 17.0625n
echo "settle to 20 ps after the step: $&settle s"
echo "peak vctrl ripple: $&ripple V"

linearize v(vctrl) v(vc1) v(lag)
wrdata loop_behavioural.dat v(vctrl) v(vc1) v(lag)
.endc
.end
