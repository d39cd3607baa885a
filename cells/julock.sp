* julock analog top
.subckt julock ref_in clk_out fpre en pre sel0 sel1 clr rst b0 b1 b2 d0 d1 d2 d3 p0 p1 p2 s0 s1 trk_en trk_pre ref fb vdd vss

* reference path and detector
xrefbuf ref_in ref vdd vss refbuf
xdpfd ref fb clr up upb dn dnb vdd vss dpfd
cw_ref ref vss 8f
cw_fb fb vss 8f

* pump, filter, preset and tracking
xcp up upb dn dnb d0 d1 d2 d3 icp iamp vctrl vdd vss cp
xlpf vctrl vc1 vss lpf
xvpre vctrl vc1 pre sel0 sel1 vdd vss vpre
xtrk vctrl trk_en trk_pre vtrk vdd vss trk
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 10f

* oscillator and buffers
* the divider's copy takes the ring's outputs crossed, so each ring node sees one inp and one inn
xvco vctrl vtrk b0 b1 b2 ivco outp outn vdd vss vco
xclock outp outn ibuf1 clk_out vdd vss obuf
xfeed outn outp ibuf2 clk_div vdd vss obuf
cw_clk_div clk_div vss 6f

* divider and bias
xdiv clk_div rst p0 p1 p2 s0 s1 fb fpre vdd vss div
xbias en icp ivco ibuf1 ibuf2 iamp vdd vss bias
.ends julock
