* cap_c3, written by puddle.netlist with Hdl21
.SUBCKT cap_c3
+ c3ap c3an c3bp c3bn b 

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

xdummy_1_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc3a_1_1
+ c3ap c3an 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc3b_1_2
+ c3bp c3bn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_1_3
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_2_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc3b_2_1
+ c3bp c3bn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xc3a_2_2
+ c3ap c3an 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_2_3
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_3_0
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_3_1
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_3_2
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xdummy_3_3
+ b b 
+ cap_cmim
+ w='10u' l='10u' m='1' 

.ENDS
