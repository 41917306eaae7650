* rstring16, written by puddle.netlist with Hdl21
.SUBCKT rstring16
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 b 

xdummyl
+ b b b 
+ rppd
+ w='1u' l='4u' m='1' 

xr0
+ t1 t0 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr1
+ t2 t1 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr2
+ t3 t2 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr3
+ t4 t3 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr4
+ t5 t4 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr5
+ t6 t5 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr6
+ t7 t6 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr7
+ t8 t7 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr8
+ t9 t8 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr9
+ t10 t9 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr10
+ t11 t10 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr11
+ t12 t11 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr12
+ t13 t12 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr13
+ t14 t13 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr14
+ t15 t14 b 
+ rppd
+ w='1u' l='4u' m='1' 

xr15
+ t16 t15 b 
+ rppd
+ w='1u' l='4u' m='1' 

xdummyr
+ b b b 
+ rppd
+ w='1u' l='4u' m='1' 

.ENDS
