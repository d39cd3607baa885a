.subckt cp up upb dn dnb d0 d1 d2 d3 icp iamp vctrl vdd vss

* unit reference
xmref0 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref1 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref2 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref3 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref4 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref5 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref6 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref7 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref8 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmref9 nrf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units on 4.8 ua give 0.48 ua, centred on the gain spread
xmrc icp vnc nrf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the reference at the dac drain voltage

* down dac
xmdbf0 nbf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdbf1 nbf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdbf2 nbf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdbf3 nbf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdbf4 nbf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdbf5 nbf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdb0a nb0 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 0
xmdb1a nb1 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 1
xmdb1b nb1 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 1
xmdb2a nb2 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 2
xmdb2b nb2 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 2
xmdb2c nb2 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 2
xmdb2d nb2 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 2
xmdb3a nb3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmdb3b nb3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmdb3c nb3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmdb3d nb3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmdb3e nb3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmdb3f nb3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmdb3g nb3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmdb3h nb3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmsbf nbf vdd nxb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, matches the code switches
xmsb0 nb0 d0 nxb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, drop under 5 mv
xmsb1 nb1 d1 nxb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, drop under 5 mv
xmsb2 nb2 d2 nxb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, drop under 5 mv
xmsb3 nb3 d3 nxb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, drop under 5 mv
xmncb nsrc vnc nxb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ twice the reference cascode, so nxb falls little over 6 to 21 units

* up replica dac
xmdaf0 naf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdaf1 naf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdaf2 naf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdaf3 naf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdaf4 naf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmdaf5 naf icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six fixed, codes span 6 to 21 units
xmda0a na0 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 0
xmda1a na1 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 1
xmda1b na1 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 1
xmda2a na2 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 2
xmda2b na2 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 2
xmda2c na2 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 2
xmda2d na2 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 2
xmda3a na3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmda3b na3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmda3c na3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmda3d na3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmda3e na3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmda3f na3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmda3g na3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmda3h na3 icp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of bit 3
xmsaf naf vdd nxa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, matches the code switches
xmsa0 na0 d0 nxa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, drop under 5 mv
xmsa1 na1 d1 nxa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, drop under 5 mv
xmsa2 na2 d2 nxa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, drop under 5 mv
xmsa3 na3 d3 nxa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, drop under 5 mv
xmnca vbp vnc nxa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same as the down cascode

* up mirror
xmpar pxa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ wide for 0.5 v compliance
xmpcr vbp vpc pxa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the up cascode
xmpau pxu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ copies the replica 1:1
xmpcu psrc vpc pxu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide cascode keeps 0.5 v compliance

* steering
xmup vctrl upb psrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low charge injection
xmupd dump up psrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches mup
xmdn vctrl dn nsrc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small for low charge injection
xmdnd dump dnb nsrc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches mdn

* cascode and amplifier bias
xmab iamp iamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ terminates iamp, 10 uA
xmnab vbpa iamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the pmos diode
xmpab vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ low overdrive pmos reference
xmpvnc vnc vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xmvnc vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode lifts vnc a vdsat above the cascode vgs
xmnvpc vpc iamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xmvpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode drops vpc a vdsat below the cascode vgs

* dump amplifier, nmos input
xmtn tn iamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail
xmina fta vctrl tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
xminb ftb dump tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair

* dump amplifier, pmos input
xmtp tp vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 20 uA tail
xmipa fba vctrl tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt keeps the pair on down to 0.5 v at ss
xmipb fbb dump tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt keeps the pair on down to 0.5 v at ss

* dump amplifier, folded cascode
xmta fta vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ 30 uA
xmtb ftb vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ 30 uA
xmfpa xa vpc fta vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same density as the up cascode
xmfpb dump vpc ftb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same density as the up cascode
xmfna xa vnc fba vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same density as the down cascode
xmfnb dump vnc fbb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same density as the down cascode
xmba fba xa vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ 30 uA mirror
xmbb fbb xa vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ 30 uA mirror
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF sets the amplifier's dominant pole

* wire estimates
cw_dump dump vss 10f
cw_psrc psrc vss 3f
cw_nsrc nsrc vss 3f
cw_vctrl vctrl vss 5f
cw_icp icp vss 5f
.ends cp
