Gm-C integrator, unity-gain frequency and phase at f0 against gm1 over its capacitance

* tail is the tail scale; 1 is the sizing's master tail of 5.43 uA at tt_27, which the slave's Gm doubles.
.param tail=1 vcm=0.593 f0=10meg
.param side={2.715u*tail} cmfb={1.086u*tail}
.param fold_ref_drop=0.295 sink_v=0.280
.param gm_frequency=100k hold_c=10n
.csparam f0={f0}
.csparam gm_frequency={gm_frequency}
.csparam hold_c={hold_c}
.csparam tail={tail}
.csparam vdd={vdd}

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

* INTEGRATOR
Itail vdd itail {side}
Isink vdd isink {side}
Icmfb vdd icmfb {cmfb}
Ifold ifold 0 {side}
Xdut inp inn outp outn vcm itail ifold isink icmfb vcp vcn lead_g vdd 0 gmc_integrator
Vlead lead_g 0 0

* The hold caps are raised to hold_c for the gm1 run. At 100 kHz 10 nF is 160 Ohm, which holds the outputs
* to 0.1% of gm1 and keeps the matrix far better conditioned than a farad would.
Chold_p outp hold_p 1e-18
Chold_n outn hold_n 1e-18
Vhold_p hold_p 0 0
Vhold_n hold_n 0 0

* The probes drive 0.5 A into outp and out of outn in the capacitance run only
Iprobe_p 0 outp dc 0 ac 0
Iprobe_n 0 outn dc 0 ac 0

* The servos' gain of 100 leaves about 1 mV of error, and a higher gain let the operating point settle
* with the folding reference's cascode off.
* The nodesets are the free operating point of the Gm cell at tt_27 and the nominal tail, on every labelled net.
* The extraction's pieces differ from run to run, and on some extractions a fresh operating point without them
* fell to ngspice's transient fallback, which can't move the servos' 1e6 F gates.
.nodeset v(vcp)=0.44 v(vcn)=0.54
.nodeset v(itail)=0.28 v(ifold)=0.72 v(isink)=0.3 v(icmfb)=0.26
.nodeset v(xdut.tail)=0.29 v(xdut.fold_p)=0.9 v(xdut.fold_n)=0.9 v(xdut.fold_ref)=0.905 v(xdut.sink_p)=0.28
.nodeset v(xdut.sink_n)=0.28 v(xdut.cmfb_y)=0.72 v(xdut.cmfb_x)=0.76 v(xdut.cmfb_tail_p)=0.31 v(xdut.cmfb_tail_n)=0.31
.nodeset v(outp)=0.593 v(outn)=0.593 v(xdut.plate_p)=0.593 v(xdut.plate_n)=0.593

.control
set num_threads=1
set numdgt=10

* OPERATING POINT
op
let gmc_integrator_tail_scale = tail
let gmc_integrator_vdd = vdd
let gmc_integrator_out_cm_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
let gmc_integrator_fold_ref_v = v(xdut.fold_ref)
let gmc_integrator_sink_v = v(xdut.sink_p)
print gmc_integrator_tail_scale gmc_integrator_vdd gmc_integrator_out_cm_mv gmc_integrator_fold_ref_v gmc_integrator_sink_v

* The lead's source is its output-side terminal, so its gate sits the cascode's source-gate voltage below the outputs
let lead_sg = v(xdut.fold_ref) - v(vcp)
let lead_gate = (v(outp) + v(outn)) / 2 - lead_sg
alter Vlead dc = $&lead_gate
op
let gmc_integrator_lead_sg_v = (v(outp) + v(outn)) / 2 - v(lead_g)
print gmc_integrator_lead_sg_v

* PHASE AT F0
ac lin 1 $&f0 $&f0
let gmc_integrator_f0_hz = f0
let gmc_integrator_phase_deg = 180 / pi * ph((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gmc_integrator_f0_hz gmc_integrator_phase_deg

* UNITY-GAIN FREQUENCY
ac dec 100 1k 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_mag = mag(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac gmc_integrator_unity_hz when gain_mag=1
meas ac gmc_integrator_unity_phase_deg find gain_deg when gain_mag=1
meas ac gmc_integrator_gain_1khz find gain_mag at=1k
print gmc_integrator_unity_hz gmc_integrator_unity_phase_deg gmc_integrator_gain_1khz

* CAPACITANCE AT F0, INPUTS QUIET
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
alter @Iprobe_p[acmag] = 0.5
alter @Iprobe_n[acmag] = 0.5
alter @Iprobe_n[acphase] = 180
ac lin 1 $&f0 $&f0
let gmc_integrator_cap_ff = 1e15 * imag(0.5 / (v(outp) - v(outn))) / (2 * pi * f0)
print gmc_integrator_cap_ff

* GM1 WITH THE OUTPUTS HELD
alter @Iprobe_p[acmag] = 0
alter @Iprobe_n[acmag] = 0
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = 0.5
alter Chold_p = $&hold_c
alter Chold_n = $&hold_c
ac lin 1 $&gm_frequency $&gm_frequency
let gmc_integrator_gm1_us = 1e6 * real((i(Vhold_p) - i(Vhold_n)) / (v(inp) - v(inn)))
print gmc_integrator_gm1_us
.endc
.end
