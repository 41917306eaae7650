* mim_lf, written by puddle.netlist with Hdl21
.SUBCKT mim_lf
+ p n b 

xc
+ p n 
+ cap_cmim
+ w='10u' l='10u' m='1' 

.ENDS
