* mos_cap_cm, written by puddle.netlist with Hdl21
.SUBCKT mos_cap_cm
+ g b 

xcap0_0
+ b g b b 
+ sg13_lv_nmos
+ w='6.6u' l='2u' ng='1' m='1' 

xcap0_1
+ b g b b 
+ sg13_lv_nmos
+ w='6.6u' l='2u' ng='1' m='1' 

.ENDS
