Gm-C filter, AC response at the tail scale that puts f0 at 10 MHz, gm of each pair with its neighbours held, HD3 at f0/3

* tail is the tail scale the search starts from; 1 is the sizing's master tail of 5.43 uA at tt_27.
.param tail=1 vcm=0.593
.param side={2.715u*tail} cmfb={1.086u*tail}
.param fold_ref_drop=0.295 sink_v=0.280
.param target=10meg searches=4 first_slope=0.7
.param gm_frequency=100k hold_c=10n
.csparam tail={tail}
.csparam vdd={vdd}
.csparam target={target}
.csparam searches={searches}
.csparam first_slope={first_slope}
.csparam gm_frequency={gm_frequency}
.csparam hold_c={hold_c}
.csparam vcm_level={vcm}

* SUPPLY AND INPUT
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180

* The servos stand in for the bias block and hold integrator 1's stack. Both stacks run their folding references
* and sinks at the same current density, so their cascode gates are shared. The 1e6 F caps hold the gates in
* every AC run.
Bsp vcpd 0 V = max(0, min({vdd}, 0.44 + 1e2*(({vdd}-{fold_ref_drop}) - v(xdut.i1_fold_ref))))
Rsp vcpd vcp 1
Csp vcp 0 1e6
Bsn vcnd 0 V = max(0, min({vdd}, 0.54 + 1e2*({sink_v} - v(xdut.i1_sink_p))))
Rsn vcnd vcn 1
Csn vcn 0 1e6

* FILTER
Ii1_itail vdd i1_itail {side}
Ii1_isink vdd i1_isink {side}
Ii1_icmfb vdd i1_icmfb {cmfb}
Ii1_ifold i1_ifold 0 {side}
Ii2_itail vdd i2_itail {side}
Ii2_isink vdd i2_isink {side}
Ii2_icmfb vdd i2_icmfb {cmfb}
Ii2_ifold i2_ifold 0 {side}
Xdut inp inn outp outn bp_p bp_n vcm i1_itail i1_ifold i1_isink i1_icmfb i2_itail i2_ifold i2_isink i2_icmfb vcp vcn
+ lead_g vdd 0 gmc_filter
Vlead lead_g 0 0

* HOLDS FOR THE GM RUNS
* Each integrator's outputs reach a 0 V source through a cap, 1e-18 F until a gm run raises it to hold_c.
* At 100 kHz 10 nF is 160 Ohm, which holds a node to 0.1% of a pair's gm. A gm run drives a node through
* its hold source's AC value.
Chold_bp_p bp_p hold_bp_p 1e-18
Chold_bp_n bp_n hold_bp_n 1e-18
Vhold_bp_p hold_bp_p 0 dc 0 ac 0
Vhold_bp_n hold_bp_n 0 dc 0 ac 0
Chold_lp_p outp hold_lp_p 1e-18
Chold_lp_n outn hold_lp_n 1e-18
Vhold_lp_p hold_lp_p 0 dc 0 ac 0
Vhold_lp_n hold_lp_n 0 dc 0 ac 0

* The servos' gain of 100 leaves about 1 mV of error, and a higher gain let the operating point settle
* with the folding reference's cascode off.
* The nodesets are the free operating point of the Gm cells at tt_27 and the nominal tail, on every labelled net.
* The extraction's pieces differ from run to run, and on some extractions a fresh operating point without them
* fell to ngspice's transient fallback, which can't move the servos' 1e6 F gates.
.nodeset v(vcp)=0.44 v(vcn)=0.54
.nodeset v(i1_itail)=0.28 v(i1_ifold)=0.72 v(i1_isink)=0.3 v(i1_icmfb)=0.26
.nodeset v(i2_itail)=0.28 v(i2_ifold)=0.72 v(i2_isink)=0.3 v(i2_icmfb)=0.26
.nodeset v(xdut.i1_tail1)=0.29 v(xdut.i1_tail2)=0.29 v(xdut.i1_tail3)=0.29 v(xdut.i1_fold_p)=0.9 v(xdut.i1_fold_n)=0.9
.nodeset v(xdut.i1_fold_ref)=0.905 v(xdut.i1_sink_p)=0.28 v(xdut.i1_sink_n)=0.28 v(xdut.i1_cmfb_y)=0.72
.nodeset v(xdut.i1_cmfb_x)=0.76 v(xdut.i1_cmfb_tail_p)=0.31 v(xdut.i1_cmfb_tail_n)=0.31
.nodeset v(xdut.i2_tail)=0.29 v(xdut.i2_fold_p)=0.9 v(xdut.i2_fold_n)=0.9 v(xdut.i2_fold_ref)=0.905
.nodeset v(xdut.i2_sink_p)=0.28 v(xdut.i2_sink_n)=0.28 v(xdut.i2_cmfb_y)=0.72 v(xdut.i2_cmfb_x)=0.76
.nodeset v(xdut.i2_cmfb_tail_p)=0.31 v(xdut.i2_cmfb_tail_n)=0.31
.nodeset v(outp)=0.593 v(outn)=0.593 v(bp_p)=0.593 v(bp_n)=0.593
.nodeset v(xdut.i1_plate_p)=0.593 v(xdut.i1_plate_n)=0.593 v(xdut.i2_plate_p)=0.593 v(xdut.i2_plate_n)=0.593

.control
set num_threads=1
set numdgt=10

* SEARCH FOR THE TAIL SCALE OF 10 MHZ
* Each step scales the tail by (target/f0)^(1/slope), the slope of log f0 against log tail taken from the last
* two steps that moved. f0 is where the lowpass phase has fallen 90 degrees from its value at 100 kHz. With
* 20 points a decade the search reads f0 within 0.01% of the response below. The scale the last step gives is
* not measured in the loop, since the response below is its measurement.
setplot const
let scale_now = tail
let scale_last = 0
let f0_last = 0
let f0_now = 0
let slope = first_slope
let step = 0
while step < searches
  setplot const
  alterparam tail = $&scale_now
  reset
  op
  let lead_sg = v(xdut.i1_fold_ref) - v(vcp)
  let lead_gate = (v(outp) + v(outn) + v(bp_p) + v(bp_n)) / 4 - lead_sg
  alter Vlead dc = $&lead_gate
  op
  ac dec 20 100k 40meg
  let lowpass = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let phase = cph(lowpass)
  let fallen = phase[0] - phase
  meas ac found_hz when fallen=1.5707963
  let const.f0_now = found_hz
  setplot const
  echo "gmc_filter_search_scale = $&scale_now"
  echo "gmc_filter_search_f0_hz = $&f0_now"
  if step > 0
    let moved = abs(ln(scale_now / scale_last))
    if moved > 1e-4
      let slope = ln(f0_now / f0_last) / ln(scale_now / scale_last)
    end
  end
  let scale_last = scale_now
  let f0_last = f0_now
  let scale_now = scale_now * exp(ln(target / f0_now) / slope)
  let step = step + 1
  destroy all
end

* RESPONSE AT THE SCALE FOUND
setplot const
let scale_final = scale_now
alterparam tail = $&const.scale_final
reset
op
let gmc_filter_tail_scale = const.scale_final
let gmc_filter_vdd = vdd
let gmc_filter_out_cm_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vcm))
let gmc_filter_bp_cm_mv = 1e3 * ((v(bp_p) + v(bp_n)) / 2 - v(vcm))
let gmc_filter_fold_ref_v = v(xdut.i1_fold_ref)
let gmc_filter_sink_v = v(xdut.i1_sink_p)
let gmc_filter_fold_ref_2_v = v(xdut.i2_fold_ref)
let gmc_filter_sink_2_v = v(xdut.i2_sink_p)
print gmc_filter_tail_scale gmc_filter_vdd gmc_filter_out_cm_mv gmc_filter_bp_cm_mv
print gmc_filter_fold_ref_v gmc_filter_sink_v gmc_filter_fold_ref_2_v gmc_filter_sink_2_v
let lead_sg = v(xdut.i1_fold_ref) - v(vcp)
let lead_gate = (v(outp) + v(outn) + v(bp_p) + v(bp_n)) / 4 - lead_sg
alter Vlead dc = $&lead_gate
op

* The deviation rises towards 3 f0, and 40 points a decade keep the point at 29.85 MHz that 200 a decade had.
ac dec 40 100k 100meg
let lowpass = (v(outp) - v(outn)) / (v(inp) - v(inn))
let magnitude = mag(lowpass)
let phase = cph(lowpass)
let fallen = phase[0] - phase
meas ac gmc_filter_f0_hz when fallen=1.5707963
meas ac gmc_filter_peak find magnitude when fallen=1.5707963
meas ac gmc_filter_gain find magnitude at=100k
let gmc_filter_q = gmc_filter_peak / gmc_filter_gain
print gmc_filter_f0_hz gmc_filter_peak gmc_filter_gain gmc_filter_q
let response_real = real(lowpass)
let response_imag = imag(lowpass)
set wr_singlescale
set wr_vecnames
wrdata gmc_filter_response.txt response_real response_imag

* GM OF EACH PAIR, ITS NEIGHBOURS HELD
* Gm1 into integrator 1 with both integrators held, then integrator 1 driven for M3 and Gm2, then the lowpass
* output driven for Gm4. M3 and Gm4 take their inputs crossed, so their currents come out negative.
alter Chold_bp_p = $&hold_c
alter Chold_bp_n = $&hold_c
alter Chold_lp_p = $&hold_c
alter Chold_lp_n = $&hold_c
ac lin 1 $&gm_frequency $&gm_frequency
let gmc_filter_gm1_us = 1e6 * real((i(Vhold_bp_p) - i(Vhold_bp_n)) / (v(inp) - v(inn)))
print gmc_filter_gm1_us
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
alter @Vhold_bp_p[acmag] = 0.5
alter @Vhold_bp_n[acmag] = 0.5
alter @Vhold_bp_n[acphase] = 180
ac lin 1 $&gm_frequency $&gm_frequency
let gmc_filter_gm3_us = -1e6 * real((i(Vhold_bp_p) - i(Vhold_bp_n)) / (v(bp_p) - v(bp_n)))
let gmc_filter_gm2_us = 1e6 * real((i(Vhold_lp_p) - i(Vhold_lp_n)) / (v(bp_p) - v(bp_n)))
print gmc_filter_gm2_us gmc_filter_gm3_us
alter @Vhold_bp_p[acmag] = 0
alter @Vhold_bp_n[acmag] = 0
alter @Vhold_lp_p[acmag] = 0.5
alter @Vhold_lp_n[acmag] = 0.5
alter @Vhold_lp_n[acphase] = 180
ac lin 1 $&gm_frequency $&gm_frequency
let gmc_filter_gm4_us = -1e6 * real((i(Vhold_bp_p) - i(Vhold_bp_n)) / (v(outp) - v(outn)))
print gmc_filter_gm4_us

* THIRD HARMONIC AT F0/3
* 200 mVpp differential, 50 mV a side, with the holds released. The run lasts three periods, and the post
* reads the last, which starts 600 ns in, nine times the poles' 64 ns. Keep 200 steps a period, since 100 moved
* the third harmonic by 0.08 dB.
alter Chold_bp_p = 1e-18
alter Chold_bp_n = 1e-18
alter Chold_lp_p = 1e-18
alter Chold_lp_n = 1e-18
alter @Vhold_lp_p[acmag] = 0
alter @Vhold_lp_n[acmag] = 0
let tone = target / 3
let tone_period = 1 / tone
let tone_stop = 3 * tone_period
let tone_step = tone_period / 200
alter @Vinp[sin] = [ $&vcm_level 0.05 $&tone ]
alter @Vinn[sin] = [ $&vcm_level 0.05 $&tone 0 0 180 ]
tran $&tone_step $&tone_stop 0 $&tone_step
linearize
let output = v(outp) - v(outn)
let gmc_filter_tone_hz = const.target / 3
print gmc_filter_tone_hz
set wr_singlescale
set wr_vecnames
wrdata gmc_filter_tone.txt output
.endc
.end
