MIM capacitors without dummies, each against the kit's bare cap_cmim of its drawn size, at 1 MHz

* The bare references are the drawn squares that the generators choose for the cells' values.
.param frequency=1meg
.param side_c2=20.055u side_lf=10u side_c3=10u
.csparam frequency={frequency}

* C2, DRIVEN ON ITS TOP PLATE, AND BOTH PLATES DRIVEN
Vc2_p c2_p 0 dc 0 ac 1
Vc2_n c2_n 0 0
Xc2 c2_p c2_n 0 mim_c2

Vplate_c2p plate_c2p 0 dc 0 ac 1
Vplate_c2n plate_c2n 0 dc 0 ac 1
Xplate_c2 plate_c2p plate_c2n 0 mim_c2

Vref_c2p ref_c2p 0 dc 0 ac 1
Vref_c2n ref_c2n 0 0
Xref_c2 ref_c2p ref_c2n cap_cmim w={side_c2} l={side_c2}

* LOOP FILTER
Vlf_p lf_p 0 dc 0 ac 1
Vlf_n lf_n 0 0
Xlf lf_p lf_n 0 mim_lf

Vplate_lfp plate_lfp 0 dc 0 ac 1
Vplate_lfn plate_lfn 0 dc 0 ac 1
Xplate_lf plate_lfp plate_lfn 0 mim_lf

Vref_lfp ref_lfp 0 dc 0 ac 1
Vref_lfn ref_lfn 0 0
Xref_lf ref_lfp ref_lfn cap_cmim w={side_lf} l={side_lf}

* C3A AND C3B, ONE CAPACITOR DRIVEN
Vc3a_ap c3a_ap 0 dc 0 ac 1
Vc3a_an c3a_an 0 0
Vc3a_bp c3a_bp 0 0
Vc3a_bn c3a_bn 0 0
Xc3a c3a_ap c3a_an c3a_bp c3a_bn 0 mim_c3

Vc3b_ap c3b_ap 0 0
Vc3b_an c3b_an 0 0
Vc3b_bp c3b_bp 0 dc 0 ac 1
Vc3b_bn c3b_bn 0 0
Xc3b c3b_ap c3b_an c3b_bp c3b_bn 0 mim_c3

* C3A AND C3B, BOTH PLATES OF ONE CAPACITOR DRIVEN
Vplate_c3a_ap plate_c3a_ap 0 dc 0 ac 1
Vplate_c3a_an plate_c3a_an 0 dc 0 ac 1
Vplate_c3a_bp plate_c3a_bp 0 0
Vplate_c3a_bn plate_c3a_bn 0 0
Xplate_c3a plate_c3a_ap plate_c3a_an plate_c3a_bp plate_c3a_bn 0 mim_c3

Vplate_c3b_ap plate_c3b_ap 0 0
Vplate_c3b_an plate_c3b_an 0 0
Vplate_c3b_bp plate_c3b_bp 0 dc 0 ac 1
Vplate_c3b_bn plate_c3b_bn 0 dc 0 ac 1
Xplate_c3b plate_c3b_ap plate_c3b_an plate_c3b_bp plate_c3b_bn 0 mim_c3

* Each of C3a and C3b is two units, so its reference is two bare units
Vref_c3p ref_c3p 0 dc 0 ac 1
Vref_c3n ref_c3n 0 0
Xref_c3_1 ref_c3p ref_c3n cap_cmim w={side_c3} l={side_c3}
Xref_c3_2 ref_c3p ref_c3n cap_cmim w={side_c3} l={side_c3}

.control
set num_threads=1
set numdgt=10
ac lin 1 $&frequency $&frequency
let omega = 2 * pi * $&frequency

* A sense source takes in the driven capacitor's current, so its current is positive; a driving
* source gives current out, so its current is negative.
let mim_ff_c2 = imag(i(Vc2_n)) / omega * 1e15
let mim_ff_lf = imag(i(Vlf_n)) / omega * 1e15
let mim_ff_c3a = imag(i(Vc3a_an)) / omega * 1e15
let mim_ff_c3b = imag(i(Vc3b_bn)) / omega * 1e15
print mim_ff_c2 mim_ff_lf mim_ff_c3a mim_ff_c3b

let mim_ref_ff_c2 = imag(i(Vref_c2n)) / omega * 1e15
let mim_ref_ff_lf = imag(i(Vref_lfn)) / omega * 1e15
let mim_ref_ff_c3 = imag(i(Vref_c3n)) / omega * 1e15
print mim_ref_ff_c2 mim_ref_ff_lf mim_ref_ff_c3

let mim_cross_ff_c3a_c3b = imag(i(Vc3a_bp) + i(Vc3a_bn)) / omega * 1e15
print mim_cross_ff_c3a_c3b

let mim_plate_ff_c2p = -imag(i(Vplate_c2p)) / omega * 1e15
let mim_plate_ff_c2n = -imag(i(Vplate_c2n)) / omega * 1e15
let mim_plate_ff_lfp = -imag(i(Vplate_lfp)) / omega * 1e15
let mim_plate_ff_lfn = -imag(i(Vplate_lfn)) / omega * 1e15
let mim_plate_ff_c3ap = -imag(i(Vplate_c3a_ap)) / omega * 1e15
let mim_plate_ff_c3an = -imag(i(Vplate_c3a_an)) / omega * 1e15
let mim_plate_ff_c3bp = -imag(i(Vplate_c3b_bp)) / omega * 1e15
let mim_plate_ff_c3bn = -imag(i(Vplate_c3b_bn)) / omega * 1e15
print mim_plate_ff_c2p mim_plate_ff_c2n mim_plate_ff_lfp mim_plate_ff_lfn
print mim_plate_ff_c3ap mim_plate_ff_c3an mim_plate_ff_c3bp mim_plate_ff_c3bn
.endc
.end
