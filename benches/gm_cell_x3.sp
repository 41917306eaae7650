Shared stack of integrator 1, gain with and without the termination, lag at f0 with and without the lead devices, output common mode

.param tail=1 vcm=0.593 f0=10meg
.param side={2.715u*tail} cmfb={1.086u*tail}
.param cintg_half=303.2f cload=303.2f
* 8 fingers of 4.25 um, as the sizing draws each half's lead
.param lead_w=34u lead_l=0.5u lead_fingers=8
.param fold_ref_drop=0.295 sink_v=0.280
.param gain_frequency=1k gm_frequency=100k
.csparam f0={f0}
.csparam gain_frequency={gain_frequency}
.csparam gm_frequency={gm_frequency}
.csparam vcm={vcm}

* SUPPLY, INPUTS AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
* Pair 3's inputs of the held cell carry the drive of the gm3 run only
Vinp3 inp3 0 dc {vcm} ac 0
Vinn3 inn3 0 dc {vcm} ac 0

* The servos stand in for the bias block, and their 1e6 F caps hold the cascode gates in every AC run
Bsp vcpd 0 V = max(0, min({vdd}, 0.44 + 1e2*(({vdd}-{fold_ref_drop}) - v(xdut.fold_ref))))
Rsp vcpd vcp 1
Csp vcp 0 1e6
Bsn vcnd 0 V = max(0, min({vdd}, 0.54 + 1e2*({sink_v} - v(xdut.sink_p))))
Rsn vcnd vcn 1
Csn vcn 0 1e6

* NODE WITHOUT THE TERMINATION, HALVES DIRECT
Itail vdd itail {side}
Isink vdd isink {side}
Icmfb vdd icmfb {cmfb}
Ifold ifold 0 {side}
Xdut inp inn vcm vcm inp3 inn3 outp outn outp outn vcm itail ifold isink icmfb vcp vcn vdd 0 gm_cell_x3
Cintg_a outp outn {cintg_half}
Cintg_b outn outp {cintg_half}
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}
* The hold caps are raised to 1 F for the gm runs, which hold the outputs at AC ground
Chold_p outp hold_p 1e-18
Chold_n outn hold_n 1e-18
Vhold_p hold_p 0 0
Vhold_n hold_n 0 0

* NODE WITHOUT THE TERMINATION, EACH HALF BEHIND A LEAD DEVICE
Itail_l vdd itail_l {side}
Isink_l vdd isink_l {side}
Icmfb_l vdd icmfb_l {cmfb}
Ifold_l ifold_l 0 {side}
Xlead inp inn vcm vcm vcm vcm outp_l outn_l outp_l outn_l vcm itail_l ifold_l isink_l icmfb_l vcp vcn vdd 0 gm_cell_x3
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

* NODE TERMINATED BY PAIR 3
* Pair 3's inputs are crossed, so its current into outp follows outn - outp and it loads the node as 1/gm3
Itail_t vdd itail_t {side}
Isink_t vdd isink_t {side}
Icmfb_t vdd icmfb_t {cmfb}
Ifold_t ifold_t 0 {side}
Xterm inp inn vcm vcm outn_t outp_t outp_t outn_t outp_t outn_t vcm itail_t ifold_t isink_t icmfb_t vcp vcn vdd 0 gm_cell_x3
Cintg_ta outp_t outn_t {cintg_half}
Cintg_tb outn_t outp_t {cintg_half}
Cload_tp outp_t 0 {cload}
Cload_tn outn_t 0 {cload}

* The servos' gain of 100 leaves about 1 mV of error, and a higher gain let the operating point settle
* with the folding reference's cascode off.
* The nodesets are the free operating point at tt_27 and the nominal tail, on every labelled net. The
* extraction's pieces differ from run to run, and on some extractions a fresh operating point without them
* fell to ngspice's transient fallback, which can't move the servos' 1e6 F gates.
.nodeset v(vcp)=0.44 v(vcn)=0.54
.nodeset v(itail)=0.28 v(ifold)=0.72 v(isink)=0.3 v(icmfb)=0.26
.nodeset v(xdut.tail1)=0.29 v(xdut.tail2)=0.29 v(xdut.tail3)=0.29 v(xdut.fold_p)=0.9 v(xdut.fold_n)=0.9 v(xdut.fold_ref)=0.905
.nodeset v(xdut.sink_p)=0.28 v(xdut.sink_n)=0.28 v(xdut.cmfb_y)=0.72 v(xdut.cmfb_x)=0.76 v(xdut.cmfb_tail_p)=0.31 v(xdut.cmfb_tail_n)=0.31
.nodeset v(outp)=0.593 v(outn)=0.593
.nodeset v(itail_l)=0.28 v(ifold_l)=0.72 v(isink_l)=0.3 v(icmfb_l)=0.26
.nodeset v(xlead.tail1)=0.29 v(xlead.tail2)=0.29 v(xlead.tail3)=0.29 v(xlead.fold_p)=0.9 v(xlead.fold_n)=0.9 v(xlead.fold_ref)=0.905
.nodeset v(xlead.sink_p)=0.28 v(xlead.sink_n)=0.28 v(xlead.cmfb_y)=0.72 v(xlead.cmfb_x)=0.76 v(xlead.cmfb_tail_p)=0.31 v(xlead.cmfb_tail_n)=0.31
.nodeset v(outp_l)=0.593 v(outn_l)=0.593 v(mid_a)=0.593 v(mid_b)=0.593
.nodeset v(itail_t)=0.28 v(ifold_t)=0.72 v(isink_t)=0.3 v(icmfb_t)=0.26
.nodeset v(xterm.tail1)=0.29 v(xterm.tail2)=0.29 v(xterm.tail3)=0.29 v(xterm.fold_p)=0.9 v(xterm.fold_n)=0.9 v(xterm.fold_ref)=0.905
.nodeset v(xterm.sink_p)=0.28 v(xterm.sink_n)=0.28 v(xterm.cmfb_y)=0.72 v(xterm.cmfb_x)=0.76 v(xterm.cmfb_tail_p)=0.31 v(xterm.cmfb_tail_n)=0.31
.nodeset v(outp_t)=0.593 v(outn_t)=0.593

.control
set num_threads=1
set numdgt=10

* OPERATING POINT
op
let gm_cell_x3_out_cm_mv = 1e3 * ((v(outp) + v(outn)) / 2 - vcm)
let gm_cell_x3_terminated_out_cm_mv = 1e3 * ((v(outp_t) + v(outn_t)) / 2 - vcm)
let gm_cell_x3_out_diff_mv = 1e3 * (v(outp) - v(outn))
let gm_cell_x3_fold_ref_v = v(xdut.fold_ref)
let gm_cell_x3_sink_v = v(xdut.sink_p)
let gm_cell_x3_vcp_v = v(vcp)
let gm_cell_x3_vcn_v = v(vcn)
print gm_cell_x3_out_cm_mv gm_cell_x3_terminated_out_cm_mv gm_cell_x3_out_diff_mv
print gm_cell_x3_fold_ref_v gm_cell_x3_sink_v gm_cell_x3_vcp_v gm_cell_x3_vcn_v

* The lead's source is its output-side terminal, so its gate sits the cascode's source-gate voltage below the outputs
let lead_sg = v(xdut.fold_ref) - v(vcp)
let lead_gate = (v(outp_l) + v(outn_l)) / 2 - lead_sg
alter Vlead dc = $&lead_gate
op

* GAINS AND LAG AT F0
* A linear sweep of three points lands on both frequencies exactly, so one run reads the gains and the lag.
* Two points give one in ngspice 45.
ac lin 3 $&gain_frequency $&f0
let gm_cell_x3_gain = mag((v(outp)[0] - v(outn)[0]) / (v(inp)[0] - v(inn)[0]))
let gm_cell_x3_terminated_gain = mag((v(outp_t)[0] - v(outn_t)[0]) / (v(inp)[0] - v(inn)[0]))
let gm_cell_x3_terminated_phase_deg = 180 / pi * ph((v(outp_t)[0] - v(outn_t)[0]) / (v(inp)[0] - v(inn)[0]))
print gm_cell_x3_gain gm_cell_x3_terminated_gain gm_cell_x3_terminated_phase_deg
let gm_cell_x3_phase_bare_deg = 180 / pi * ph((v(outp)[2] - v(outn)[2]) / (v(inp)[2] - v(inn)[2]))
let gm_cell_x3_phase_lead_deg = 180 / pi * ph((v(outp_l)[2] - v(outn_l)[2]) / (v(inp)[2] - v(inn)[2]))
let gm_cell_x3_f0_hz = f0
print gm_cell_x3_f0_hz gm_cell_x3_phase_bare_deg gm_cell_x3_phase_lead_deg

* GM1 AND GM3 WITH THE OUTPUTS HELD
alter Chold_p = 1
alter Chold_n = 1
ac lin 1 $&gm_frequency $&gm_frequency
let gm_cell_x3_gm1_us = 1e6 * real((i(Vhold_p) - i(Vhold_n)) / (v(inp) - v(inn)))
print gm_cell_x3_gm1_us
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
alter @Vinp3[acmag] = 0.5
alter @Vinn3[acmag] = 0.5
alter @Vinn3[acphase] = 180
ac lin 1 $&gm_frequency $&gm_frequency
let gm_cell_x3_gm3_us = 1e6 * real((i(Vhold_p) - i(Vhold_n)) / (v(inp3) - v(inn3)))
print gm_cell_x3_gm3_us
.endc
.end
