Resistor string of 16 rppd units, tap voltages at the bias current

.param istring=10u

* BIAS
Istring 0 t16 {istring}
Vlow t0 0 0
Xstring t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 0 rstring16

.control
set num_threads=1
set numdgt=10
op

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let string_v_$k = v(t$k)
  print string_v_$k
end
let string_current_ua = i(Vlow) * 1e6
let string_r_ohm = (v(t16) - v(t0)) / i(Vlow)
print string_current_ua string_r_ohm
.endc
.end
