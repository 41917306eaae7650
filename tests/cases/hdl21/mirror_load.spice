* mirror_load, written by puddle.netlist with Hdl21
.SUBCKT mirror_load
+ dr d1 d2 g s b 

xdummyl
+ b b b b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xd1_0
+ d1 g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xd2_1
+ d2 g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xd1_2
+ d1 g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xd2_3
+ d2 g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xdr_4
+ dr g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xd2_5
+ d2 g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xd1_6
+ d1 g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xd2_7
+ d2 g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xd1_8
+ d1 g s b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

xdummyr
+ b b b b 
+ sg13_lv_pmos
+ w='4u' l='2u' ng='1' m='1' 

.ENDS
