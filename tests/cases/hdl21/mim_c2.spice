* mim_c2, written by puddle.netlist with Hdl21
.SUBCKT mim_c2
+ p n b 

xc
+ p n 
+ cap_cmim
+ w='20.055u' l='20.055u' m='1' 

.ENDS
