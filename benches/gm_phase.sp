Gm cell driving its integrator, phase at f0 against an ideal integrator with and without the lead devices

.param tail=1 vcm=0.593 f0=10meg
.param side={2.715u*tail} cmfb={1.086u*tail}
.param cintg_half=303.2f cload=303.2f
* 8 fingers of 4.25 um, as the sizing draws each half's lead
.param lead_w=34u lead_l=0.5u lead_fingers=8
.param fold_ref_drop=0.295 sink_v=0.280
.param gm_frequency=100k
.csparam f0={f0}
.csparam gm_frequency={gm_frequency}
.csparam cintg={2*cintg_half}
.csparam vdd={vdd}
.csparam side={side}

* SUPPLY, INPUTS AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180

* The servos stand in for the bias block, and their 1e6 F caps hold the cascode gates in every AC run
Bsp vcpd 0 V = max(0, min({vdd}, 0.44 + 1e2*(({vdd}-{fold_ref_drop}) - v(xdut.fold_ref))))
Rsp vcpd vcp 1
Csp vcp 0 1e6
Bsn vcnd 0 V = max(0, min({vdd}, 0.54 + 1e2*({sink_v} - v(xdut.sink_p))))
Rsn vcnd vcn 1
Csn vcn 0 1e6

* CELL WITH ITS INTEGRATOR, HALVES DIRECT
Itail vdd itail {side}
Isink vdd isink {side}
Icmfb vdd icmfb {cmfb}
Ifold ifold 0 {side}
Xdut inp inn outp outn outp outn vcm itail ifold isink icmfb vcp vcn vdd 0 gm_cell
Cintg_a outp outn {cintg_half}
Cintg_b outn outp {cintg_half}
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}
* The hold caps are raised to 1 F for the gm1 run, which holds the outputs at AC ground
Chold_p outp hold_p 1e-18
Chold_n outn hold_n 1e-18
Vhold_p hold_p 0 0
Vhold_n hold_n 0 0

* CELL WITH ITS INTEGRATOR, EACH HALF BEHIND A LEAD DEVICE
Itail_l vdd itail_l {side}
Isink_l vdd isink_l {side}
Icmfb_l vdd icmfb_l {cmfb}
Ifold_l ifold_l 0 {side}
Xlead inp inn outp_l outn_l outp_l outn_l vcm itail_l ifold_l isink_l icmfb_l vcp vcn vdd 0 gm_cell
Xlead_a0 mid_a lead_g outp_l outp_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_a1 mid_a lead_g outp_l outp_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_a2 mid_a lead_g outp_l outp_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_a3 mid_a lead_g outp_l outp_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_a4 mid_a lead_g outp_l outp_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_a5 mid_a lead_g outp_l outp_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_a6 mid_a lead_g outp_l outp_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_a7 mid_a lead_g outp_l outp_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Cintg_la mid_a outn_l {cintg_half}
Xlead_b0 mid_b lead_g outn_l outn_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_b1 mid_b lead_g outn_l outn_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_b2 mid_b lead_g outn_l outn_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_b3 mid_b lead_g outn_l outn_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_b4 mid_b lead_g outn_l outn_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_b5 mid_b lead_g outn_l outn_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_b6 mid_b lead_g outn_l outn_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Xlead_b7 mid_b lead_g outn_l outn_l sg13_lv_pmos w={lead_w/lead_fingers} l={lead_l} ng=1
Cintg_lb mid_b outp_l {cintg_half}
Cload_lp outp_l 0 {cload}
Cload_ln outn_l 0 {cload}
Vlead lead_g 0 0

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
.nodeset v(itail_l)=0.28 v(ifold_l)=0.72 v(isink_l)=0.3 v(icmfb_l)=0.26
.nodeset v(xlead.tail)=0.29 v(xlead.fold_p)=0.9 v(xlead.fold_n)=0.9 v(xlead.fold_ref)=0.905 v(xlead.sink_p)=0.28
.nodeset v(xlead.sink_n)=0.28 v(xlead.cmfb_y)=0.72 v(xlead.cmfb_x)=0.76 v(xlead.cmfb_tail_p)=0.31 v(xlead.cmfb_tail_n)=0.31
.nodeset v(outp_l)=0.593 v(outn_l)=0.593 v(mid_a)=0.593 v(mid_b)=0.593

.control
set num_threads=1
set numdgt=10

* OPERATING POINT
op
let gm_cell_op_out_p = v(outp)
let gm_cell_op_out_n = v(outn)
let gm_cell_op_fold_p = v(xdut.fold_p)
let gm_cell_op_fold_n = v(xdut.fold_n)
let gm_cell_op_tail = v(xdut.tail)
let gm_cell_op_fold_ref = v(xdut.fold_ref)
let gm_cell_op_cmfb_y = v(xdut.cmfb_y)
let gm_cell_op_ifold = v(ifold)
let gm_cell_op_vcp = v(vcp)
let gm_cell_op_inp = v(inp)
let gm_cell_op_vdd = v(vdd)
let gm_cell_op_side_ua = side * 1e6
print gm_cell_op_out_p gm_cell_op_out_n gm_cell_op_fold_p gm_cell_op_fold_n gm_cell_op_tail
print gm_cell_op_fold_ref gm_cell_op_cmfb_y gm_cell_op_ifold gm_cell_op_vcp gm_cell_op_inp gm_cell_op_vdd gm_cell_op_side_ua

* The lead's source is its output-side terminal, so its gate sits the cascode's source-gate voltage below the outputs
let lead_sg = v(xdut.fold_ref) - v(vcp)
let lead_gate = (v(outp_l) + v(outn_l)) / 2 - lead_sg
alter Vlead dc = $&lead_gate
op
let gm_cell_lead_sg_v = (v(outp_l) + v(outn_l)) / 2 - v(lead_g)
let gm_cell_cascode_sg_v = v(xdut.fold_ref) - v(vcp)
print gm_cell_lead_sg_v gm_cell_cascode_sg_v

* LAG AT F0
ac lin 1 $&f0 $&f0
let gm_cell_phase_bare_deg = 180 / pi * ph((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gm_cell_phase_lead_deg = 180 / pi * ph((v(outp_l) - v(outn_l)) / (v(inp) - v(inn)))
let gm_cell_f0_hz = f0
print gm_cell_f0_hz gm_cell_phase_bare_deg gm_cell_phase_lead_deg

* UNITY-GAIN FREQUENCY
ac dec 100 1k 1g
let bare = (v(outp) - v(outn)) / (v(inp) - v(inn))
let lead = (v(outp_l) - v(outn_l)) / (v(inp) - v(inn))
let bare_mag = mag(bare)
let lead_mag = mag(lead)
let bare_deg = 180 / pi * cph(bare)
let lead_deg = 180 / pi * cph(lead)
meas ac gm_cell_unity_bare_hz when bare_mag=1
meas ac gm_cell_unity_lead_hz when lead_mag=1
meas ac gm_cell_unity_phase_bare_deg find bare_deg when bare_mag=1
meas ac gm_cell_unity_phase_lead_deg find lead_deg when lead_mag=1
meas ac gm_cell_gain_1khz find bare_mag at=1k
print gm_cell_unity_bare_hz gm_cell_unity_lead_hz gm_cell_unity_phase_bare_deg gm_cell_unity_phase_lead_deg gm_cell_gain_1khz

* GM1 WITH THE OUTPUTS HELD
alter Chold_p = 1
alter Chold_n = 1
ac lin 1 $&gm_frequency $&gm_frequency
let gm_cell_gm1_us = 1e6 * real((i(Vhold_p) - i(Vhold_n)) / (v(inp) - v(inn)))
let gm_cell_cintg_ff = cintg * 1e15
print gm_cell_gm1_us gm_cell_cintg_ff
.endc
.end
