MIM unit arrays, capacitance of each capacitor and of each plate at 1 MHz

* Each capacitor is measured in a copy of its array of its own, driven on one plate with the other
* plate's sense source at 0 V, so that no other capacitor's coupling reaches the sense source.
.param frequency=1meg
.csparam frequency={frequency}

* C1 AND CINTG, ONE CAPACITOR DRIVEN
Vc1_c1p c1_c1p 0 dc 0 ac 1
Vc1_c1n c1_c1n 0 0
Vc1_cintgp c1_cintgp 0 0
Vc1_cintgn c1_cintgn 0 0
Xc1 c1_c1p c1_c1n c1_cintgp c1_cintgn 0 cap_c1_cintg

Vcintg_c1p cintg_c1p 0 0
Vcintg_c1n cintg_c1n 0 0
Vcintg_cintgp cintg_cintgp 0 dc 0 ac 1
Vcintg_cintgn cintg_cintgn 0 0
Xcintg cintg_c1p cintg_c1n cintg_cintgp cintg_cintgn 0 cap_c1_cintg

* C1 AND CINTG, BOTH PLATES OF ONE CAPACITOR DRIVEN
Vplate1_c1p plate1_c1p 0 dc 0 ac 1
Vplate1_c1n plate1_c1n 0 dc 0 ac 1
Vplate1_cintgp plate1_cintgp 0 0
Vplate1_cintgn plate1_cintgn 0 0
Xplate1 plate1_c1p plate1_c1n plate1_cintgp plate1_cintgn 0 cap_c1_cintg

Vplate2_c1p plate2_c1p 0 0
Vplate2_c1n plate2_c1n 0 0
Vplate2_cintgp plate2_cintgp 0 dc 0 ac 1
Vplate2_cintgn plate2_cintgn 0 dc 0 ac 1
Xplate2 plate2_c1p plate2_c1n plate2_cintgp plate2_cintgn 0 cap_c1_cintg

* HALF-RING C1 AND CINTG, ONE CAPACITOR DRIVEN
Vh1_c1p h1_c1p 0 dc 0 ac 1
Vh1_c1n h1_c1n 0 0
Vh1_cintgp h1_cintgp 0 0
Vh1_cintgn h1_cintgn 0 0
Xh1 h1_c1p h1_c1n h1_cintgp h1_cintgn 0 cap_c1_cintg_half

Vhintg_c1p hintg_c1p 0 0
Vhintg_c1n hintg_c1n 0 0
Vhintg_cintgp hintg_cintgp 0 dc 0 ac 1
Vhintg_cintgn hintg_cintgn 0 0
Xhintg hintg_c1p hintg_c1n hintg_cintgp hintg_cintgn 0 cap_c1_cintg_half

* HALF-RING C1 AND CINTG, BOTH PLATES OF ONE CAPACITOR DRIVEN
Vplate5_c1p plate5_c1p 0 dc 0 ac 1
Vplate5_c1n plate5_c1n 0 dc 0 ac 1
Vplate5_cintgp plate5_cintgp 0 0
Vplate5_cintgn plate5_cintgn 0 0
Xplate5 plate5_c1p plate5_c1n plate5_cintgp plate5_cintgn 0 cap_c1_cintg_half

Vplate6_c1p plate6_c1p 0 0
Vplate6_c1n plate6_c1n 0 0
Vplate6_cintgp plate6_cintgp 0 dc 0 ac 1
Vplate6_cintgn plate6_cintgn 0 dc 0 ac 1
Xplate6 plate6_c1p plate6_c1n plate6_cintgp plate6_cintgn 0 cap_c1_cintg_half

* C3A AND C3B, ONE CAPACITOR DRIVEN
Vc3a_c3ap c3a_c3ap 0 dc 0 ac 1
Vc3a_c3an c3a_c3an 0 0
Vc3a_c3bp c3a_c3bp 0 0
Vc3a_c3bn c3a_c3bn 0 0
Xc3a c3a_c3ap c3a_c3an c3a_c3bp c3a_c3bn 0 cap_c3

Vc3b_c3ap c3b_c3ap 0 0
Vc3b_c3an c3b_c3an 0 0
Vc3b_c3bp c3b_c3bp 0 dc 0 ac 1
Vc3b_c3bn c3b_c3bn 0 0
Xc3b c3b_c3ap c3b_c3an c3b_c3bp c3b_c3bn 0 cap_c3

* C3A AND C3B, BOTH PLATES OF ONE CAPACITOR DRIVEN
Vplate3_c3ap plate3_c3ap 0 dc 0 ac 1
Vplate3_c3an plate3_c3an 0 dc 0 ac 1
Vplate3_c3bp plate3_c3bp 0 0
Vplate3_c3bn plate3_c3bn 0 0
Xplate3 plate3_c3ap plate3_c3an plate3_c3bp plate3_c3bn 0 cap_c3

Vplate4_c3ap plate4_c3ap 0 0
Vplate4_c3an plate4_c3an 0 0
Vplate4_c3bp plate4_c3bp 0 dc 0 ac 1
Vplate4_c3bn plate4_c3bn 0 dc 0 ac 1
Xplate4 plate4_c3ap plate4_c3an plate4_c3bp plate4_c3bn 0 cap_c3

.control
set num_threads=1
set numdgt=10
ac lin 1 $&frequency $&frequency
let omega = 2 * pi * $&frequency

* A sense source takes in the driven capacitor's current, so its current is positive; a driving
* source gives current out, so its current is negative. Each figure is named by its array and capacitor.
let cap_ff_c1_cintg_c1 = imag(i(Vc1_c1n)) / omega * 1e15
let cap_ff_c1_cintg_cintg = imag(i(Vcintg_cintgn)) / omega * 1e15
let cap_ff_c1_cintg_half_c1 = imag(i(Vh1_c1n)) / omega * 1e15
let cap_ff_c1_cintg_half_cintg = imag(i(Vhintg_cintgn)) / omega * 1e15
let cap_ff_c3_c3a = imag(i(Vc3a_c3an)) / omega * 1e15
let cap_ff_c3_c3b = imag(i(Vc3b_c3bn)) / omega * 1e15
print cap_ff_c1_cintg_c1 cap_ff_c1_cintg_cintg cap_ff_c1_cintg_half_c1 cap_ff_c1_cintg_half_cintg
print cap_ff_c3_c3a cap_ff_c3_c3b

let cap_cross_ff_c1_cintg_c1_cintg = imag(i(Vc1_cintgp) + i(Vc1_cintgn)) / omega * 1e15
let cap_cross_ff_c1_cintg_half_c1_cintg = imag(i(Vh1_cintgp) + i(Vh1_cintgn)) / omega * 1e15
let cap_cross_ff_c3_c3a_c3b = imag(i(Vc3a_c3bp) + i(Vc3a_c3bn)) / omega * 1e15
print cap_cross_ff_c1_cintg_c1_cintg cap_cross_ff_c1_cintg_half_c1_cintg cap_cross_ff_c3_c3a_c3b

let cap_plate_ff_c1_cintg_c1p = -imag(i(Vplate1_c1p)) / omega * 1e15
let cap_plate_ff_c1_cintg_c1n = -imag(i(Vplate1_c1n)) / omega * 1e15
let cap_plate_ff_c1_cintg_cintgp = -imag(i(Vplate2_cintgp)) / omega * 1e15
let cap_plate_ff_c1_cintg_cintgn = -imag(i(Vplate2_cintgn)) / omega * 1e15
let cap_plate_ff_c1_cintg_half_c1p = -imag(i(Vplate5_c1p)) / omega * 1e15
let cap_plate_ff_c1_cintg_half_c1n = -imag(i(Vplate5_c1n)) / omega * 1e15
let cap_plate_ff_c1_cintg_half_cintgp = -imag(i(Vplate6_cintgp)) / omega * 1e15
let cap_plate_ff_c1_cintg_half_cintgn = -imag(i(Vplate6_cintgn)) / omega * 1e15
let cap_plate_ff_c3_c3ap = -imag(i(Vplate3_c3ap)) / omega * 1e15
let cap_plate_ff_c3_c3an = -imag(i(Vplate3_c3an)) / omega * 1e15
let cap_plate_ff_c3_c3bp = -imag(i(Vplate4_c3bp)) / omega * 1e15
let cap_plate_ff_c3_c3bn = -imag(i(Vplate4_c3bn)) / omega * 1e15
print cap_plate_ff_c1_cintg_c1p cap_plate_ff_c1_cintg_c1n cap_plate_ff_c1_cintg_cintgp cap_plate_ff_c1_cintg_cintgn
print cap_plate_ff_c1_cintg_half_c1p cap_plate_ff_c1_cintg_half_c1n cap_plate_ff_c1_cintg_half_cintgp cap_plate_ff_c1_cintg_half_cintgn
print cap_plate_ff_c3_c3ap cap_plate_ff_c3_c3an cap_plate_ff_c3_c3bp cap_plate_ff_c3_c3bn
.endc
.end
