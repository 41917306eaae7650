MIM unit arrays, both capacitors of each ratio from one instance at 1 MHz, for the mismatch samples

* Every unit draws its own capacitance in a mismatch sample, so both capacitors of a ratio come from
* one instance of the array. One AC run drives each array's first capacitor, the next its second.
.param frequency=1meg
.csparam frequency={frequency}

* C1 AND CINTG
Vc1_cintg_c1p c1_cintg_c1p 0 dc 0 ac 1
Vc1_cintg_c1n c1_cintg_c1n 0 0
Vc1_cintg_cintgp c1_cintg_cintgp 0 dc 0 ac 0
Vc1_cintg_cintgn c1_cintg_cintgn 0 0
Xc1_cintg c1_cintg_c1p c1_cintg_c1n c1_cintg_cintgp c1_cintg_cintgn 0 cap_c1_cintg

* C1 AND CINTG, HALF-WIDTH DUMMY RING
Vhalf_c1p half_c1p 0 dc 0 ac 1
Vhalf_c1n half_c1n 0 0
Vhalf_cintgp half_cintgp 0 dc 0 ac 0
Vhalf_cintgn half_cintgn 0 0
Xhalf half_c1p half_c1n half_cintgp half_cintgn 0 cap_c1_cintg_half

* C3A AND C3B
Vc3_c3ap c3_c3ap 0 dc 0 ac 1
Vc3_c3an c3_c3an 0 0
Vc3_c3bp c3_c3bp 0 dc 0 ac 0
Vc3_c3bn c3_c3bn 0 0
Xc3 c3_c3ap c3_c3an c3_c3bp c3_c3bn 0 cap_c3

* C3A AND C3B, CROSS-COUPLED PAIR WITHOUT DUMMIES
Vpair_ap pair_ap 0 dc 0 ac 1
Vpair_an pair_an 0 0
Vpair_bp pair_bp 0 dc 0 ac 0
Vpair_bn pair_bn 0 0
Xpair pair_ap pair_an pair_bp pair_bn 0 mim_c3

.control
set num_threads=1
set numdgt=10
let omega = 2 * pi * $&frequency

* FIRST CAPACITOR OF EACH ARRAY DRIVEN
ac lin 1 $&frequency $&frequency
let cap_sigma_ff_c1_cintg_c1 = imag(i(Vc1_cintg_c1n)) / omega * 1e15
let cap_sigma_ff_c1_cintg_half_c1 = imag(i(Vhalf_c1n)) / omega * 1e15
let cap_sigma_ff_c3_c3a = imag(i(Vc3_c3an)) / omega * 1e15
let cap_sigma_ff_mim_c3_a = imag(i(Vpair_an)) / omega * 1e15
print cap_sigma_ff_c1_cintg_c1 cap_sigma_ff_c1_cintg_half_c1 cap_sigma_ff_c3_c3a cap_sigma_ff_mim_c3_a

* SECOND CAPACITOR OF EACH ARRAY DRIVEN
alter @Vc1_cintg_c1p[acmag] = 0
alter @Vc1_cintg_cintgp[acmag] = 1
alter @Vhalf_c1p[acmag] = 0
alter @Vhalf_cintgp[acmag] = 1
alter @Vc3_c3ap[acmag] = 0
alter @Vc3_c3bp[acmag] = 1
alter @Vpair_ap[acmag] = 0
alter @Vpair_bp[acmag] = 1
ac lin 1 $&frequency $&frequency
let cap_sigma_ff_c1_cintg_cintg = imag(i(Vc1_cintg_cintgn)) / omega * 1e15
let cap_sigma_ff_c1_cintg_half_cintg = imag(i(Vhalf_cintgn)) / omega * 1e15
let cap_sigma_ff_c3_c3b = imag(i(Vc3_c3bn)) / omega * 1e15
let cap_sigma_ff_mim_c3_b = imag(i(Vpair_bn)) / omega * 1e15
print cap_sigma_ff_c1_cintg_cintg cap_sigma_ff_c1_cintg_half_cintg cap_sigma_ff_c3_c3b cap_sigma_ff_mim_c3_b
.endc
.end
