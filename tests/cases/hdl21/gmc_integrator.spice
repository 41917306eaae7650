* gmc_integrator, written by puddle.netlist with Hdl21
.SUBCKT gmc_integrator
+ inp inn outp outn vcm itail ifold isink icmfb vcp vcn lead_g vdd vss 

xpair_dummy0l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_a0_0
+ fold_n inp tail vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_b0_1
+ fold_p inn tail vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_b0_2
+ fold_p inn tail vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_a0_3
+ fold_n inp tail vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_dummy0r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_dummy1l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_b1_0
+ fold_p inn tail vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_a1_1
+ fold_n inp tail vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_a1_2
+ fold_n inp tail vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_b1_3
+ fold_p inn tail vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair_dummy1r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xtail_dummyl
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_0
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_1
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_dr_2
+ itail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_3
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_4
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_5
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_6
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_dr_7
+ itail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_8
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_9
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_dummyr
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xfold_dummyl
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_0
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_1
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_2
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_3
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_4
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_5
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_6
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_7
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_8
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_9
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_10
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_11
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_12
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_13
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_14
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_15
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_16
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_17
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_18
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_19
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_20
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_21
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_22
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_23
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_24
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_25
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_26
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_27
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_28
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_29
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_30
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_31
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_32
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_33
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_34
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_35
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_36
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dummyr
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dummyl
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_0
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_1
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dr_2
+ cmfb_y cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_3
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_4
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_5
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_6
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dr_7
+ cmfb_y cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_8
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_9
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dummyr
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xpcascode_dummyl
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_0
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_1
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_r_2
+ ifold vcp fold_ref vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_3
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_4
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_5
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_6
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_r_7
+ ifold vcp fold_ref vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_8
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_9
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_dummyr
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xncascode_dummyl
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_0
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_1
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_2
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_3
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_4
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_5
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_6
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_7
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_8
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_9
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_10
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_11
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_12
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_13
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_14
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_15
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_dummyr
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xsink_dummyl
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_0
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_1
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_dr_2
+ isink isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_3
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_4
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_5
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_6
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_dr_7
+ isink isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_8
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_9
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_dummyr
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_tail_dummyl
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_tail_dr_0
+ icmfb icmfb vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_tail_d1_1
+ cmfb_tail_p icmfb vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_tail_d2_2
+ cmfb_tail_n icmfb vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_tail_d2_3
+ cmfb_tail_n icmfb vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_tail_d1_4
+ cmfb_tail_p icmfb vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_tail_dr_5
+ icmfb icmfb vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_tail_dummyr
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xcmfb_x_dummyl
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_x_dr_0
+ cmfb_x cmfb_x vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_x_d1_1
+ cmfb_x cmfb_x vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_x_d1_2
+ cmfb_x cmfb_x vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_x_dr_3
+ cmfb_x cmfb_x vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_x_dummyr
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xsense_p_dummy0l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_p_a0_0
+ cmfb_x outp cmfb_tail_p vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_p_b0_1
+ cmfb_y vcm cmfb_tail_p vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_p_b0_2
+ cmfb_y vcm cmfb_tail_p vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_p_a0_3
+ cmfb_x outp cmfb_tail_p vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_p_dummy0r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_n_dummy0l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_n_a0_0
+ cmfb_x outn cmfb_tail_n vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_n_b0_1
+ cmfb_y vcm cmfb_tail_n vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_n_b0_2
+ cmfb_y vcm cmfb_tail_n vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_n_a0_3
+ cmfb_x outn cmfb_tail_n vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_n_dummy0r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xcintg_dummy_0_0
+ vss vss 
+ cap_cmim
+ w='5u' l='5u' m='1' 

xcintg_dummy_0_1
+ vss vss 
+ cap_cmim
+ w='10u' l='5u' m='1' 

xcintg_dummy_0_2
+ vss vss 
+ cap_cmim
+ w='10u' l='5u' m='1' 

xcintg_dummy_0_3
+ vss vss 
+ cap_cmim
+ w='5u' l='5u' m='1' 

xcintg_dummy_1_0
+ vss vss 
+ cap_cmim
+ w='5u' l='10u' m='1' 

xcintg_cintga_1_1
+ plate_p outn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_cintgb_1_2
+ plate_n outp 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_dummy_1_3
+ vss vss 
+ cap_cmim
+ w='5u' l='10u' m='1' 

xcintg_dummy_2_0
+ vss vss 
+ cap_cmim
+ w='5u' l='10u' m='1' 

xcintg_cintgb_2_1
+ plate_n outp 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_cintga_2_2
+ plate_p outn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_dummy_2_3
+ vss vss 
+ cap_cmim
+ w='5u' l='10u' m='1' 

xcintg_dummy_3_0
+ vss vss 
+ cap_cmim
+ w='5u' l='5u' m='1' 

xcintg_dummy_3_1
+ vss vss 
+ cap_cmim
+ w='10u' l='5u' m='1' 

xcintg_dummy_3_2
+ vss vss 
+ cap_cmim
+ w='10u' l='5u' m='1' 

xcintg_dummy_3_3
+ vss vss 
+ cap_cmim
+ w='5u' l='5u' m='1' 

xcm_load_p_cap0_0
+ vss outp vss vss 
+ sg13_lv_nmos
+ w='6.6u' l='2u' ng='1' m='1' 

xcm_load_p_cap0_1
+ vss outp vss vss 
+ sg13_lv_nmos
+ w='6.6u' l='2u' ng='1' m='1' 

xcm_load_n_cap0_0
+ vss outn vss vss 
+ sg13_lv_nmos
+ w='6.6u' l='2u' ng='1' m='1' 

xcm_load_n_cap0_1
+ vss outn vss vss 
+ sg13_lv_nmos
+ w='6.6u' l='2u' ng='1' m='1' 

xlead_dummyl
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_a_0
+ plate_p lead_g outp vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_b_1
+ plate_n lead_g outn vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_a_2
+ plate_p lead_g outp vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_b_3
+ plate_n lead_g outn vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_a_4
+ plate_p lead_g outp vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_b_5
+ plate_n lead_g outn vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_a_6
+ plate_p lead_g outp vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_b_7
+ plate_n lead_g outn vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_b_8
+ plate_n lead_g outn vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_a_9
+ plate_p lead_g outp vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_b_10
+ plate_n lead_g outn vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_a_11
+ plate_p lead_g outp vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_b_12
+ plate_n lead_g outn vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_a_13
+ plate_p lead_g outp vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_b_14
+ plate_n lead_g outn vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_a_15
+ plate_p lead_g outp vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

xlead_dummyr
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='4.25u' l='0.5u' ng='1' m='1' 

.ENDS
