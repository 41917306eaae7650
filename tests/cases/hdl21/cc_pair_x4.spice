* cc_pair_x4, written by puddle.netlist with Hdl21
.SUBCKT cc_pair_x4
+ da db ga gb s b 

xdummy0l
+ b b b b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xa0_0
+ da ga s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xb0_1
+ db gb s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xb0_2
+ db gb s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xa0_3
+ da ga s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xa0_4
+ da ga s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xb0_5
+ db gb s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xb0_6
+ db gb s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xa0_7
+ da ga s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xdummy0r
+ b b b b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xdummy1l
+ b b b b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xb1_0
+ db gb s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xa1_1
+ da ga s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xa1_2
+ da ga s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xb1_3
+ db gb s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xb1_4
+ db gb s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xa1_5
+ da ga s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xa1_6
+ da ga s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xb1_7
+ db gb s b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

xdummy1r
+ b b b b 
+ sg13_lv_nmos
+ w='0.6u' l='1u' ng='1' m='1' 

.ENDS
