* mirror_tails, written by puddle.netlist with Hdl21
.SUBCKT mirror_tails
+ dr d1 d2 g s b 

xdummyl
+ b b b b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd2_0
+ d2 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd1_1
+ d1 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd2_2
+ d2 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xdr_3
+ dr g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd2_4
+ d2 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd1_5
+ d1 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd2_6
+ d2 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd2_7
+ d2 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd1_8
+ d1 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd2_9
+ d2 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xdr_10
+ dr g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd2_11
+ d2 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd1_12
+ d1 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xd2_13
+ d2 g s b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

xdummyr
+ b b b b 
+ sg13_lv_nmos
+ w='3.64u' l='4u' ng='1' m='1' 

.ENDS
