* gm_cell, written by puddle.netlist with Hdl21
.SUBCKT gm_cell
+ inp inn outp outn sense_p sense_n vcm itail ifold isink icmfb vcp vcn vdd vss 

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

xtail_dummyl
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_0
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_dr_1
+ itail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_2
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_3
+ tail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_dr_4
+ itail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_5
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

xfold_dr_2
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_3
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_4
+ fold_n ifold vdd vdd 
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

xfold_dr_7
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_8
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_9
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_10
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_11
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_12
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_13
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_14
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_15
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_16
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_17
+ fold_p ifold vdd vdd 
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

xfold_dummyr
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dummyl
+ vdd vdd vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dr_0
+ cmfb_y cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_1
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_2
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_3
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_4
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dr_5
+ cmfb_y cmfb_y vdd vdd 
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

xpcascode_r_0
+ ifold vcp fold_ref vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_1
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_2
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_3
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_4
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_r_5
+ ifold vcp fold_ref vdd 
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

xncascode_b_4
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_5
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_6
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_7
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

xsink_dr_0
+ isink isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_1
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_2
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_3
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_4
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_dr_5
+ isink isink vss vss 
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
+ cmfb_x sense_p cmfb_tail_p vss 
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
+ cmfb_x sense_p cmfb_tail_p vss 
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
+ cmfb_x sense_n cmfb_tail_n vss 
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
+ cmfb_x sense_n cmfb_tail_n vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

xsense_n_dummy0r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='1u' l='1u' ng='1' m='1' 

.ENDS
