.subckt trk vctrl trk_en trk_pre vtrk vdd vss

* mode decode
xmi1n preb trk_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmi1p preb trk_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmi2n pre preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmi2p pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmnd1 trackb trk_en nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down, wider by the stack
xmnd2 nd preb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down, wider by the stack
xmnd3 trackb trk_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmnd4 trackb preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmi3n track trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmi3p track trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* ladder, six equal units as vpre's, always on
* 0.80 meg in all keeps the current at 2.3 ua at tt and under 3 ua at ff
xr1 vss t1 vss sky130_fd_pr__res_high_po w=0.69 l=280.8 $ 133k a unit
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=0.69 l=280.8 $ ladder unit
xr3 t2 vmid vss sky130_fd_pr__res_high_po w=0.69 l=280.8 $ ladder unit
xr4 vmid t4 vss sky130_fd_pr__res_high_po w=0.69 l=280.8 $ ladder unit
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=0.69 l=280.8 $ ladder unit
xr6 t5 vdd vss sky130_fd_pr__res_high_po w=0.69 l=280.8 $ ladder unit

* ptat reference, nmos beta multiplier in weak inversion
* with the body effect of mb2, i*r = ut*ln 8 whatever n is, so ip = ut*ln 8/r
xmb1 nbg nbg vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 13 na a square, weak inversion; 80 um2, since ip is squared
xmb2a pbg nbg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight times mb1
xmb2b pbg nbg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the wide side
xmb2c pbg nbg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the wide side
xmb2d pbg nbg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the wide side
xmb2e pbg nbg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the wide side
xmb2f pbg nbg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the wide side
xmb2g pbg nbg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the wide side
xmb2h pbg nbg s2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the wide side
xrb s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=1083 $ 1.08 meg, 67 na at tt; high_po since ngspice drops xhigh_po's temperature coefficient
xmb3 pbg pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror load, long for matching
xmb4 nbg pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copies mb3
* start-up: st rises while the loop has no current and pulls pbg down; once the loop runs, its
* copy of ip outweighs the pull-up at every corner and holds the start device off
xmsu1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up in strong inversion, so it spreads little
xmsu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second of six in series
xmsu3 su3 vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ third of six in series
xmsu4 su4 vss su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fourth of six in series
xmsu5 su5 vss su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fifth of six in series
xmsu6 st vss su5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sixth of six in series
xmss st nbg vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ four times ip, three times the pull-up
xmbs pbg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start device

* squarer, it = (ip/2)^2/ic
* each pmos sits in its own well at its source and runs at 3.7 na a square, so the loop holds
* for the model's slope factor. the pair's gm = it/(2 n ut) then goes as ut/(r*vdd), which rises
* hot at ss, where the kit raises r and ct, and falls cold at ff, where it lowers them
xmx1 xc nbg vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sinks ip/2 from the stack; 160 um2, since ip is squared
xma xa xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ip/2, w/l 10
xmb xb xb xa xa sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ip/2, w/l 10
xmbc xc xc xb xb sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate of mc's cascode
* the cascodes hold mc and md at the diodes' own drain voltage; without them drain-induced
* barrier lowering at l = 2 took it to four times its value
xmc xcd xb xe xe sky130_fd_pr__pfet_01v8_lvt w=68 l=4 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ ic, w/l 17
xmcc vss xc xcd xcd sky130_fd_pr__pfet_01v8_lvt w=68 l=4 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ cascode, same density
xmd xdd xe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ (ip/2)^2/ic, w/l 10 as the diodes
xmdc tt xb xdd xdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, same density
xmcs xe cg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ic, an eighth of the reference
xmcd cg cg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ reference diode, (vdd - vsg)/rc
xrc cg vss vss sky130_fd_pr__res_high_po w=0.35 l=2808 $ 2.8 meg, 0.5 ua, the same type as xrb

* transconductor, always biased
xmtd tt tt vss vss sky130_fd_pr__nfet_01v8 w=28 l=16 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ takes the squarer output, 5.6 times the tail
xmt ts tt vss vss sky130_fd_pr__nfet_01v8 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail, 9.4 na at tt sets gm_t; 80 um2, its mismatch moves gm_t
xmp1 pa vctrl ts vss sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 na a square, deep weak inversion; 24 um2 loads vctrl with about 0.1 pf
xmp2 pb vmid ts vss sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches mp1
xmpa pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2, its mismatch is input-referred one to one
xmpo o pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources the vctrl side
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mpa
xmpc nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the vmid side down
xmnc nc nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 um2 as the pmos mirrors
xmno o nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the vmid side

* output switch, open in hold and preset
* o runs to a rail while open, so the switch is long and narrow to keep its leakage into vtrk
* small at 125 c
xmsn o track vtrk vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ na-level current, leakage sets the size
xmsp o trackb vtrk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries the top of the range

* preset follower, on only with trk_pre
xmqs qs preb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference switch
xrq qs qr vss sky130_fd_pr__res_high_po w=0.69 l=85 $ 40k, 30 ua into the mirror
xmqr qr qr vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference diode
xmqz qr preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail off
xmqt qt qr vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the reference, 60 ua slews 20 pf by 0.6 v in 0.2 us
xmq1 qm vmid qt vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm 0.5 ms settles ct in 40 ns a time constant; 40 um2 for the preset's offset
xmq2 qo vtrk qt vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ senses vtrk itself, so the switch drop is inside the loop
xmql qm qm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror load
xmqo qo qm vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sources the upward slew
xmqu qm pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the load off
* the follower's output rests at vmid when off, so its switch sees at most 0.6 v of leakage drive
xmqh qo preb vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rests qo at vmid
xmqsn qo pre vtrk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output switch, 60 ua with 0.2 v drop
xmqsp qo preb vtrk vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the top of the range

* ct, 11 units of 1.82 pf, bottom plates on vss
xct1 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 20.0 pf at tt sets gm_t/ct with the reference
xct2 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct3 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct4 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct5 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct6 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct7 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct8 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct9 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct10 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit
xct11 vtrk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ct unit

cw_vtrk vtrk vss 20f
cw_vctrl vctrl vss 5f
cw_vmid vmid vss 10f
cw_o o vss 3f
cw_qo qo vss 5f
cw_pa pa vss 3f
cw_pb pb vss 3f
cw_nc nc vss 3f
cw_ts ts vss 3f
cw_nbg nbg vss 5f
cw_pbg pbg vss 5f
cw_st st vss 2f
cw_xe xe vss 3f
cw_tt tt vss 3f
.ends trk
