CMFB start-up of the Gm cell with its integrator, outputs starting from 0 V and from vdd

.param tail=1 vcm=0.593
.param side={2.715u*tail} cmfb={1.086u*tail}
.param cintg_half=303.2f cload=303.2f
.param fold_ref_drop=0.295 sink_v=0.280
.param stop=5u step=1n max_step=5n band=5m
.csparam stop={stop}
.csparam step={step}
.csparam max_step={max_step}
.csparam band={band}

* SUPPLY, INPUTS AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vin in 0 {vcm}

* The servos stand in for the bias block. The transient's start is solved with the outputs held, which would pull
* the vcn servo to its rail, so the cascode gates are held at the values of a free operating point first. The
* servos are switched off then, since their gain of 1e3 on the settled cell cut the steps to 60 ps at ss_125 and
* 0.4 times the tail, and the run did not finish in 2 minutes.
Bsp vcpd 0 V = v(servo) * max(0, min({vdd}, 0.44 + 1e2*(({vdd}-{fold_ref_drop}) - v(xdut.fold_ref))))
Rsp vcpd vcp_servo 1
Csp vcp_servo 0 1e6
Bsn vcnd 0 V = v(servo) * max(0, min({vdd}, 0.54 + 1e2*({sink_v} - v(xdut.sink_p))))
Rsn vcnd vcn_servo 1
Csn vcn_servo 0 1e6
Vservo servo 0 1
Vcp_held vcp_held 0 0
Vcn_held vcn_held 0 0
Bcp vcp 0 V = v(servo) * v(vcp_servo) + (1 - v(servo)) * v(vcp_held)
Bcn vcn 0 V = v(servo) * v(vcn_servo) + (1 - v(servo)) * v(vcn_held)

* CELL STARTING FROM 0 V
Itail vdd itail {side}
Isink vdd isink {side}
Icmfb vdd icmfb {cmfb}
Ifold ifold 0 {side}
Xdut in in outp outn outp outn vcm itail ifold isink icmfb vcp vcn vdd 0 gm_cell
Cintg_a outp outn {cintg_half}
Cintg_b outn outp {cintg_half}
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}

* CELL STARTING FROM VDD
Itail_h vdd itail_h {side}
Isink_h vdd isink_h {side}
Icmfb_h vdd icmfb_h {cmfb}
Ifold_h ifold_h 0 {side}
Xhigh in in outp_h outn_h outp_h outn_h vcm itail_h ifold_h isink_h icmfb_h vcp vcn vdd 0 gm_cell
Cintg_ha outp_h outn_h {cintg_half}
Cintg_hb outn_h outp_h {cintg_half}
Cload_hp outp_h 0 {cload}
Cload_hn outn_h 0 {cload}

.ic v(outp)=0 v(outn)=0 v(outp_h)={vdd} v(outn_h)={vdd}

* The servos' gain of 100 leaves about 1 mV of error, and a higher gain let the operating point settle
* with the folding reference's cascode off.
* The nodesets are the free operating point at tt_27 and the nominal tail, on every labelled net. The
* extraction's pieces differ from run to run, and on some extractions a fresh operating point without them
* fell to ngspice's transient fallback, which can't move the servos' 1e6 F gates.
.nodeset v(vcp)=0.44 v(vcn)=0.54 v(vcp_servo)=0.44 v(vcn_servo)=0.54
.nodeset v(itail)=0.28 v(ifold)=0.72 v(isink)=0.3 v(icmfb)=0.26
.nodeset v(xdut.tail)=0.29 v(xdut.fold_p)=0.9 v(xdut.fold_n)=0.9 v(xdut.fold_ref)=0.905 v(xdut.sink_p)=0.28
.nodeset v(xdut.sink_n)=0.28 v(xdut.cmfb_y)=0.72 v(xdut.cmfb_x)=0.76 v(xdut.cmfb_tail_p)=0.31 v(xdut.cmfb_tail_n)=0.31
.nodeset v(itail_h)=0.28 v(ifold_h)=0.72 v(isink_h)=0.3 v(icmfb_h)=0.26
.nodeset v(xhigh.tail)=0.29 v(xhigh.fold_p)=0.9 v(xhigh.fold_n)=0.9 v(xhigh.fold_ref)=0.905 v(xhigh.sink_p)=0.28
.nodeset v(xhigh.sink_n)=0.28 v(xhigh.cmfb_y)=0.72 v(xhigh.cmfb_x)=0.76 v(xhigh.cmfb_tail_p)=0.31 v(xhigh.cmfb_tail_n)=0.31
.nodeset v(outp)=0.593 v(outn)=0.593 v(outp_h)=0.593 v(outn_h)=0.593

.control
set num_threads=1
set numdgt=10

* CASCODE GATES FROM A FREE OPERATING POINT
op
let held_p = v(vcp)
let held_n = v(vcn)
let cmfb_start_op_cm_v = (v(outp) + v(outn)) / 2
print cmfb_start_op_cm_v
alter Vcp_held dc = $&held_p
alter Vcn_held dc = $&held_n
alter Vservo dc = 0

* START-UP
* ngspice picks each step up to max_step. Against a fixed 1 ns step, 5 ns moved the settling times by 0.5 ns at
* most and the final common mode by less than 0.1 uV, in a fifth of the run time.
tran $&step $&stop 0 $&max_step
let last = length(time) - 1
let cmfb_start_stop_ns = time[last] * 1e9
let cmfb_start_begin_low_v = (v(outp)[0] + v(outn)[0]) / 2
let cmfb_start_begin_high_v = (v(outp_h)[0] + v(outn_h)[0]) / 2
let cmfb_start_final_low_v = (v(outp)[last] + v(outn)[last]) / 2
let cmfb_start_final_high_v = (v(outp_h)[last] + v(outn_h)[last]) / 2
let cmfb_start_vcm_v = v(vcm)[last]
let cmfb_start_vdd_v = v(vdd)[last]
print cmfb_start_stop_ns cmfb_start_vdd_v cmfb_start_begin_low_v cmfb_start_begin_high_v
print cmfb_start_final_low_v cmfb_start_final_high_v cmfb_start_vcm_v

* SETTLING
* The last time an output crosses into its band is the time after which it stays there, since it ends inside
let off_low_p = abs(v(outp) - v(outp)[last])
let off_low_n = abs(v(outn) - v(outn)[last])
let off_high_p = abs(v(outp_h) - v(outp_h)[last])
let off_high_n = abs(v(outn_h) - v(outn_h)[last])
meas tran settle_low_p when off_low_p=band cross=LAST
meas tran settle_low_n when off_low_n=band cross=LAST
meas tran settle_high_p when off_high_p=band cross=LAST
meas tran settle_high_n when off_high_n=band cross=LAST
let cmfb_start_ns_low_p = settle_low_p * 1e9
let cmfb_start_ns_low_n = settle_low_n * 1e9
let cmfb_start_ns_high_p = settle_high_p * 1e9
let cmfb_start_ns_high_n = settle_high_n * 1e9
let cmfb_start_band_mv = band * 1e3
print cmfb_start_ns_low_p cmfb_start_ns_low_n cmfb_start_ns_high_p cmfb_start_ns_high_n cmfb_start_band_mv
.endc
.end
