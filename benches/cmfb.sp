CMFB loop gain of the Gm cell by a common-mode probe on both sense lines, against the lines broken by L and C

.param tail=1 vcm=0.593
.param side={2.715u*tail} cmfb={1.086u*tail}
.param cintg_half=303.2f cload=303.2f
.param fold_ref_drop=0.295 sink_v=0.280
.param break_l=1e3 inject_c=1e-3

* SUPPLY, INPUTS AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vin in 0 {vcm}

* The servos stand in for the bias block, and their 1e6 F caps hold the cascode gates in every AC run
Bsp vcpd 0 V = max(0, min({vdd}, 0.44 + 1e2*(({vdd}-{fold_ref_drop}) - v(xdut.fold_ref))))
Rsp vcpd vcp 1
Csp vcp 0 1e6
Bsn vcnd 0 V = max(0, min({vdd}, 0.54 + 1e2*({sink_v} - v(xdut.sink_p))))
Rsn vcnd vcn 1
Csn vcn 0 1e6

* CELL WITH THE PROBE
* Each line carries a voltage injection from the output to the probe's node and a 0 V meter from there to the
* sense input; the current injection enters the probe's node. Both lines take the same injection, so the loop
* seen is the common-mode one.
Itail vdd itail {side}
Isink vdd isink {side}
Icmfb vdd icmfb {cmfb}
Ifold ifold 0 {side}
Xdut in in outp outn sense_p sense_n vcm itail ifold isink icmfb vcp vcn vdd 0 gm_cell
Cintg_a outp outn {cintg_half}
Cintg_b outn outp {cintg_half}
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}
Vinject_p probe_p outp dc 0 ac 1
Vinject_n probe_n outn dc 0 ac 1
Vmeter_p probe_p sense_p 0
Vmeter_n probe_n sense_n 0
Iinject_p 0 probe_p dc 0 ac 0
Iinject_n 0 probe_n dc 0 ac 0

* CELL WITH THE LINES BROKEN BY L AND C
* At 1 kHz the 1e3 H is 6.3 MOhm, near the cell's common-mode output resistance, so the broken lines read low there
* and are held to the probe near unity gain only.
Itail_b vdd itail_b {side}
Isink_b vdd isink_b {side}
Icmfb_b vdd icmfb_b {cmfb}
Ifold_b ifold_b 0 {side}
Xbreak in in outp_b outn_b sense_bp sense_bn vcm itail_b ifold_b isink_b icmfb_b vcp vcn vdd 0 gm_cell
Cintg_ba outp_b outn_b {cintg_half}
Cintg_bb outn_b outp_b {cintg_half}
Cload_bp outp_b 0 {cload}
Cload_bn outn_b 0 {cload}
Lbreak_p outp_b sense_bp {break_l}
Lbreak_n outn_b sense_bn {break_l}
Cinject_p sense_bp break_in {inject_c}
Cinject_n sense_bn break_in {inject_c}
Vbreak break_in 0 dc 0 ac 1

* The servos' gain of 100 leaves about 1 mV of error, and a higher gain let the operating point settle
* with the folding reference's cascode off.
* The nodesets are the free operating point at tt_27 and the nominal tail, on every labelled net. The
* extraction's pieces differ from run to run, and on some extractions a fresh operating point without them
* fell to ngspice's transient fallback, which can't move the servos' 1e6 F gates.
.nodeset v(vcp)=0.44 v(vcn)=0.54
.nodeset v(itail)=0.28 v(ifold)=0.72 v(isink)=0.3 v(icmfb)=0.26
.nodeset v(xdut.tail)=0.29 v(xdut.fold_p)=0.9 v(xdut.fold_n)=0.9 v(xdut.fold_ref)=0.905 v(xdut.sink_p)=0.28
.nodeset v(xdut.sink_n)=0.28 v(xdut.cmfb_y)=0.72 v(xdut.cmfb_x)=0.76 v(xdut.cmfb_tail_p)=0.31 v(xdut.cmfb_tail_n)=0.31
.nodeset v(outp)=0.593 v(outn)=0.593
.nodeset v(itail_b)=0.28 v(ifold_b)=0.72 v(isink_b)=0.3 v(icmfb_b)=0.26
.nodeset v(xbreak.tail)=0.29 v(xbreak.fold_p)=0.9 v(xbreak.fold_n)=0.9 v(xbreak.fold_ref)=0.905 v(xbreak.sink_p)=0.28
.nodeset v(xbreak.sink_n)=0.28 v(xbreak.cmfb_y)=0.72 v(xbreak.cmfb_x)=0.76 v(xbreak.cmfb_tail_p)=0.31 v(xbreak.cmfb_tail_n)=0.31
.nodeset v(outp_b)=0.593 v(outn_b)=0.593

.control
set num_threads=1
set numdgt=10

* OPERATING POINT
op
let cmfb_out_cm_v = (v(outp) + v(outn)) / 2
let cmfb_break_out_cm_v = (v(outp_b) + v(outn_b)) / 2
print cmfb_out_cm_v cmfb_break_out_cm_v

* VOLTAGE INJECTION AND LINES BROKEN
* The two cells share only ideal sources and the servos' gates, which their 1e6 F caps hold, so one run reads both.
ac dec 50 100 1g
let broken = -(v(outp_b) + v(outn_b)) / (v(sense_bp) + v(sense_bn))
let tv = -(v(outp) + v(outn)) / (v(probe_p) + v(probe_n))

* CURRENT INJECTION
alter @Vinject_p[acmag] = 0
alter @Vinject_n[acmag] = 0
alter @Iinject_p[acmag] = 1
alter @Iinject_n[acmag] = 1
ac dec 50 100 1g
let ti = (i(Vinject_p) + i(Vinject_n)) / (i(Vmeter_p) + i(Vmeter_n))

* LOOP GAIN FROM BOTH INJECTIONS
let loop = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let broken_db = db(ac1.broken)
let broken_deg = 180 / pi * cph(ac1.broken)
meas ac cmfb_gain_db find loop_db at=1k
meas ac cmfb_low_phase_deg find loop_deg at=1k
meas ac cmfb_ugf_hz when loop_db=0
meas ac cmfb_ugf_phase_deg find loop_deg when loop_db=0
meas ac cmfb_break_gain_db find broken_db at=1k
meas ac cmfb_break_low_phase_deg find broken_deg at=1k
meas ac cmfb_break_ugf_hz when broken_db=0
meas ac cmfb_break_ugf_phase_deg find broken_deg when broken_db=0
let decade = cmfb_ugf_hz / 10
meas ac cmfb_decade_gain_db find loop_db at=decade
meas ac cmfb_break_decade_gain_db find broken_db at=decade
meas ac cmfb_break_at_ugf_gain_db find broken_db at=cmfb_ugf_hz
let cmfb_decade_hz = decade
print cmfb_gain_db cmfb_low_phase_deg cmfb_ugf_hz cmfb_ugf_phase_deg
print cmfb_break_gain_db cmfb_break_low_phase_deg cmfb_break_ugf_hz cmfb_break_ugf_phase_deg
print cmfb_decade_hz cmfb_decade_gain_db cmfb_break_decade_gain_db cmfb_break_at_ugf_gain_db
.endc
.end
