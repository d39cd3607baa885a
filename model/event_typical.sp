* event view parameters at the plan's typical values, written by python3 -m julock.model
.param ev_vdd=1.8
.param ev_vlow=0.5
.param ev_vhigh=1.3
.param ev_lock_band=-1
.param ev_lock_v=0.9
.param ev_lock_f=800000000
.param ev_lock_k=240000000
.param ev_r=43000
.param ev_c1=4e-11
.param ev_c2=1.3e-12
.param ev_cvco=3e-14
.param ev_treset=2.5e-10
.param ev_tdiv=1.5e-10
.param ev_tpre=1.5e-10
.param ev_tedge=1e-10
.param ev_tres=5e-12
.param ev_ron=800
.param ev_ron_vctrl=8000
.param ev_f0_0=424822718
.param ev_f0_1=451795589
.param ev_f0_2=478768460
.param ev_f0_3=505741331
.param ev_f0_4=532714202
.param ev_f0_5=559687073
.param ev_f0_6=586659944
.param ev_f1_0=471553217
.param ev_f1_1=501493104
.param ev_f1_2=531432991
.param ev_f1_3=561372878
.param ev_f1_4=591312765
.param ev_f1_5=621252652
.param ev_f1_6=651192538
.param ev_f2_0=523424071
.param ev_f2_1=556657346
.param ev_f2_2=589890620
.param ev_f2_3=623123894
.param ev_f2_4=656357169
.param ev_f2_5=689590443
.param ev_f2_6=722823718
.param ev_f3_0=581000719
.param ev_f3_1=617889654
.param ev_f3_2=654778588
.param ev_f3_3=691667523
.param ev_f3_4=728556457
.param ev_f3_5=765445392
.param ev_f3_6=802334327
.param ev_f4_0=644910798
.param ev_f4_1=685857516
.param ev_f4_2=726804233
.param ev_f4_3=767750950
.param ev_f4_4=808697668
.param ev_f4_5=849644385
.param ev_f4_6=890591102
.param ev_f5_0=715850986
.param ev_f5_1=761301842
.param ev_f5_2=806752699
.param ev_f5_3=852203555
.param ev_f5_4=897654411
.param ev_f5_5=943105267
.param ev_f5_6=988556124
.param ev_f6_0=794594595
.param ev_f6_1=845045045
.param ev_f6_2=895495495
.param ev_f6_3=945945946
.param ev_f6_4=996396396
.param ev_f6_5=1.04684685e+09
.param ev_f6_6=1.0972973e+09
.param ev_f7_0=882000000
.param ev_f7_1=938000000
.param ev_f7_2=994000000
.param ev_f7_3=1.05e+09
.param ev_f7_4=1.106e+09
.param ev_f7_5=1.162e+09
.param ev_f7_6=1.218e+09
.param ev_icp0=3.6e-06
.param ev_icp1=4.2e-06
.param ev_icp2=4.8e-06
.param ev_icp3=5.4e-06
.param ev_icp4=6e-06
.param ev_icp5=6.6e-06
.param ev_icp6=7.2e-06
.param ev_icp7=7.8e-06
.param ev_icp8=8.4e-06
.param ev_icp9=9e-06
.param ev_icp10=9.6e-06
.param ev_icp11=1.02e-05
.param ev_icp12=1.08e-05
.param ev_icp13=1.14e-05
.param ev_icp14=1.2e-05
.param ev_icp15=1.26e-05
.param ev_gm_t=3.14e-07
.param ev_ct=5e-11
.param ev_trk_offset=0
.param ev_i_clamp=2.5e-08
.param ev_v_pre=0.9
.param ev_r_pre=2000
.param ev_k=1.2
.param ev_m_low=0.486752256
.param ev_m_high=2.05443321
.param ev_a=0.54
