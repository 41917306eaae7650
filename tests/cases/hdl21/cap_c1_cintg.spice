* cap_c1_cintg, written by puddle.netlist with Hdl21
.SUBCKT cap_c1_cintg
+ c1p c1n cintgp cintgn b 

xdummy_0_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_0_1
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_0_2
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_0_3
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_0_4
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_0_5
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_0_6
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_0_7
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_0_8
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_1_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_1_1
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_1_2
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_1_3
+ cintgp cintgn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_1_4
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_1_5
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_1_6
+ cintgp cintgn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_1_7
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_1_8
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_2_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_2_1
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_2_2
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_2_3
+ cintgp cintgn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_2_4
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_2_5
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_2_6
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_2_7
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_2_8
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_3_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_3_1
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_3_2
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_3_3
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_3_4
+ cintgp cintgn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_3_5
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_3_6
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_3_7
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_3_8
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_4_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_4_1
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_4_2
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_4_3
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_4_4
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_4_5
+ cintgp cintgn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_4_6
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_4_7
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_4_8
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_5_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_5_1
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_5_2
+ cintgp cintgn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_5_3
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_5_4
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xcintg_5_5
+ cintgp cintgn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc1_5_6
+ c1p c1n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_5_7
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_5_8
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_1
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_2
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_3
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_4
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_5
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_6
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_7
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_6_8
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

.ENDS
