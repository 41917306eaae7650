* gm_cell_x3, written by puddle.netlist with Hdl21
.SUBCKT gm_cell_x3
+ inp1 inn1 inp2 inn2 inp3 inn3 outp outn sense_p sense_n vcm itail ifold isink icmfb vcp vcn vdd vss 

xpair1_dummy0l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_a0_0
+ fold_n inp1 tail1 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_b0_1
+ fold_p inn1 tail1 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_b0_2
+ fold_p inn1 tail1 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_a0_3
+ fold_n inp1 tail1 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_dummy0r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_dummy1l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_b1_0
+ fold_p inn1 tail1 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_a1_1
+ fold_n inp1 tail1 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_a1_2
+ fold_n inp1 tail1 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_b1_3
+ fold_p inn1 tail1 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair1_dummy1r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_dummy0l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_a0_0
+ fold_n inp2 tail2 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_b0_1
+ fold_p inn2 tail2 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_b0_2
+ fold_p inn2 tail2 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_a0_3
+ fold_n inp2 tail2 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_dummy0r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_dummy1l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_b1_0
+ fold_p inn2 tail2 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_a1_1
+ fold_n inp2 tail2 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_a1_2
+ fold_n inp2 tail2 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_b1_3
+ fold_p inn2 tail2 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair2_dummy1r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair3_dummy0l
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair3_a0_0
+ fold_n inp3 tail3 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair3_b0_1
+ fold_p inn3 tail3 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair3_b0_2
+ fold_p inn3 tail3 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair3_a0_3
+ fold_n inp3 tail3 vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xpair3_dummy0r
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xtail_dummyl
+ vss vss vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_0
+ tail1 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d2_1
+ tail2 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d3_2
+ tail3 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_3
+ tail1 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d2_4
+ tail2 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_dr_5
+ itail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_6
+ tail1 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d2_7
+ tail2 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d3_8
+ tail3 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_9
+ tail1 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d2_10
+ tail2 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d2_11
+ tail2 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_12
+ tail1 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d3_13
+ tail3 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d2_14
+ tail2 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_15
+ tail1 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_dr_16
+ itail itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d2_17
+ tail2 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_18
+ tail1 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d3_19
+ tail3 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d2_20
+ tail2 itail vss vss 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xtail_d1_21
+ tail1 itail vss vss 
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

xfold_d1_4
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_5
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_6
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_7
+ fold_n ifold vdd vdd 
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

xfold_d1_10
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_11
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_12
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_13
+ fold_p ifold vdd vdd 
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

xfold_d2_18
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_19
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_20
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_21
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_22
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_23
+ fold_p ifold vdd vdd 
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

xfold_d2_32
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_33
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_34
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_35
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_36
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_37
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_38
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_39
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_40
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_41
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_42
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_43
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_44
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_45
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_46
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_47
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_48
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_49
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_50
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_51
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_52
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_53
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_54
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_55
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_56
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_57
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_58
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_59
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_60
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_61
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_62
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_63
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_64
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_65
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_66
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_67
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_68
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_69
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_70
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_71
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_72
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_73
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_74
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_75
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_76
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_77
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_78
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_79
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_80
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_81
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_82
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_83
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_84
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_85
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_86
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_87
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_dr_88
+ fold_ref ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_89
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_90
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_91
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_92
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_93
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_94
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_95
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_96
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_97
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_98
+ fold_p ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d2_99
+ fold_n ifold vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xfold_d1_100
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

xcmfb_load_d1_2
+ fold_p cmfb_y vdd vdd 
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

xcmfb_load_d2_5
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dr_6
+ cmfb_y cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_7
+ fold_p cmfb_y vdd vdd 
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

xcmfb_load_d2_10
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_11
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_12
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_13
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_14
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_15
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_16
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_17
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_18
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_dr_19
+ cmfb_y cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_20
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_21
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_22
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_23
+ fold_p cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d2_24
+ fold_n cmfb_y vdd vdd 
+ sg13_lv_pmos
+ w='0.34u' l='0.5u' ng='1' m='1' 

xcmfb_load_d1_25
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

xpcascode_a_2
+ outp vcp fold_p vdd 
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

xpcascode_b_5
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_r_6
+ ifold vcp fold_ref vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_7
+ outp vcp fold_p vdd 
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

xpcascode_b_10
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_11
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_12
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_13
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_14
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_15
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_16
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_17
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_18
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_19
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_20
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_21
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_22
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_r_23
+ ifold vcp fold_ref vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_24
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_25
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_26
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_27
+ outp vcp fold_p vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_b_28
+ outn vcp fold_n vdd 
+ sg13_lv_pmos
+ w='2.48u' l='0.5u' ng='1' m='1' 

xpcascode_a_29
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

xncascode_a_8
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_9
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_10
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_11
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_12
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_13
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_14
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_15
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_16
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_17
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_18
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_19
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_20
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_21
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_22
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_23
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_24
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_25
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_26
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_27
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_28
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_29
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_30
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_31
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_32
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_33
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_34
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_35
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_36
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_37
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_38
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_39
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_40
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_41
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_42
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_43
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_44
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_45
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_46
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_47
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_48
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_49
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_50
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_51
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_52
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_53
+ outp vcn sink_p vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_b_54
+ outn vcn sink_n vss 
+ sg13_lv_nmos
+ w='3.3u' l='2u' ng='1' m='1' 

xncascode_a_55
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

xsink_d1_2
+ sink_p isink vss vss 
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

xsink_d2_5
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_dr_6
+ isink isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_7
+ sink_p isink vss vss 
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

xsink_d2_10
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_11
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_12
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_13
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_14
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_15
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_16
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_17
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_18
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_19
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_20
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_21
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_22
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_dr_23
+ isink isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_24
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_25
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_26
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_27
+ sink_p isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d2_28
+ sink_n isink vss vss 
+ sg13_lv_nmos
+ w='1.86u' l='2u' ng='1' m='1' 

xsink_d1_29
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
