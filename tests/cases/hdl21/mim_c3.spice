* mim_c3, written by puddle.netlist with Hdl21
.SUBCKT mim_c3
+ ap an bp bn b 

xa_0_0
+ ap an 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xb_0_1
+ bp bn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xb_1_0
+ bp bn 
+ cap_cmim
+ w='10u' l='10u' m='1' 

xa_1_1
+ ap an 
+ cap_cmim
+ w='10u' l='10u' m='1' 

.ENDS
