Gm cell, operating point, transconductance, gain, folding-node pole and saturation over the tail scale

* tail is the tail scale; 1 is the sizing's master tail of 5.43 uA at tt_27.
* hold 1 holds the outputs at vout through 1 milliohm, hold 0 leaves them free.
* sweep 1 steps the saturation points over the tail scale; the runs at one tail scale set it to 0.
.param tail=1 sweep=1
.param vcm=0.593 vout=0.593 hold=0
.param swing=0.0553 vcm_step=0.02
.param iside=2.715u icmfb_ratio=0.4
.param fold_ref_drop=0.295 sink_node=0.280
.csparam tail={tail}
.csparam sweep={sweep}
.csparam vdd={vdd}
.csparam iside={iside}
.csparam icmfb_ratio={icmfb_ratio}
.csparam vcm={vcm}
.csparam swing={swing}
.csparam vcm_step={vcm_step}

* SUPPLY AND CURRENT REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
* The references follow the voltage of scale, so that a DC sweep of Vscale steps the tail scale.
Vscale scale 0 {tail}
Gitail vdd itail scale 0 {iside}
Gisink vdd isink scale 0 {iside}
Gicmfb vdd icmfb scale 0 {icmfb_ratio*iside}
Gifold ifold 0 scale 0 {iside}
Vvcm vcm 0 {vcm}

* CASCODE GATE SERVOS
* They stand in for the bias block, and their 1e6 F gates are grounded in every AC run.
Bsp vcpd 0 V = max(0, min({vdd}, 0.44 + 1e2*(({vdd}-{fold_ref_drop}) - v(xdut.fold_ref))))
Rsp vcpd vcp 1
Csp vcp 0 1e6
Bsn vcnd 0 V = max(0, min({vdd}, 0.54 + 1e2*({sink_node} - v(xdut.sink_p))))
Rsn vcnd vcn 1
Csn vcn 0 1e6

* INPUTS, 1 V DIFFERENTIAL IN AC
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180

* OUTPUTS
* The current into Vhp and Vhn is the current the cell gives out of outp and outn.
* The loads are left out, so that the free outputs' pole lies far above the 1 kHz gain reading.
Vhp hp 0 {vout}
Vhn hn 0 {2*vcm-vout}
Rhp outp hp {hold ? 1m : 1e15}
Rhn outn hn {hold ? 1m : 1e15}

Xdut inp inn outp outn outp outn vcm itail ifold isink icmfb vcp vcn vdd vss gm_cell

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
.option itl1=500

.control
set num_threads=1
set numdgt=10

* OPERATING POINT, OUTPUTS FREE
* The tail current has no probe on a labelled net, so the post finds it from the tail mirror's voltages.
op
let gm_cell_tail_scale = tail
let gm_cell_vdd = vdd
let gm_cell_drive_itail_ua = iside * tail * 1e6
let gm_cell_drive_isink_ua = iside * tail * 1e6
let gm_cell_drive_ifold_ua = iside * tail * 1e6
let gm_cell_drive_icmfb_ua = icmfb_ratio * iside * tail * 1e6
let gm_cell_cm_error_mv = ((v(outp) + v(outn)) / 2 - vcm) * 1e3
let gm_cell_free_v_outp = v(outp)
let gm_cell_free_v_outn = v(outn)
let gm_cell_free_v_inp = v(inp)
let gm_cell_free_v_inn = v(inn)
let gm_cell_free_v_vcm = v(vcm)
let gm_cell_free_v_vcp = v(vcp)
let gm_cell_free_v_vcn = v(vcn)
let gm_cell_free_v_itail = v(itail)
let gm_cell_free_v_ifold = v(ifold)
let gm_cell_free_v_isink = v(isink)
let gm_cell_free_v_icmfb = v(icmfb)
let gm_cell_free_v_tail = v(xdut.tail)
let gm_cell_free_v_fold_p = v(xdut.fold_p)
let gm_cell_free_v_fold_n = v(xdut.fold_n)
let gm_cell_free_v_fold_ref = v(xdut.fold_ref)
let gm_cell_free_v_sink_p = v(xdut.sink_p)
let gm_cell_free_v_sink_n = v(xdut.sink_n)
let gm_cell_free_v_cmfb_y = v(xdut.cmfb_y)
let gm_cell_free_v_cmfb_x = v(xdut.cmfb_x)
let gm_cell_free_v_cmfb_tail_p = v(xdut.cmfb_tail_p)
let gm_cell_free_v_cmfb_tail_n = v(xdut.cmfb_tail_n)
let gm_cell_supply_ua = -i(Vdd) * 1e6
print gm_cell_tail_scale gm_cell_vdd gm_cell_cm_error_mv gm_cell_supply_ua
print gm_cell_drive_itail_ua gm_cell_drive_isink_ua gm_cell_drive_ifold_ua gm_cell_drive_icmfb_ua
print gm_cell_free_v_outp gm_cell_free_v_outn gm_cell_free_v_inp gm_cell_free_v_inn gm_cell_free_v_vcm
print gm_cell_free_v_vcp gm_cell_free_v_vcn
print gm_cell_free_v_itail gm_cell_free_v_ifold gm_cell_free_v_isink gm_cell_free_v_icmfb
print gm_cell_free_v_tail gm_cell_free_v_fold_p gm_cell_free_v_fold_n gm_cell_free_v_fold_ref
print gm_cell_free_v_sink_p gm_cell_free_v_sink_n gm_cell_free_v_cmfb_y gm_cell_free_v_cmfb_x
print gm_cell_free_v_cmfb_tail_p gm_cell_free_v_cmfb_tail_n

* OPERATING POINT, OUTPUTS HELD AT VCM
alterparam hold=1
reset
op
let gm_cell_held_i_outp_na = i(Vhp) * 1e9
let gm_cell_held_i_outn_na = i(Vhn) * 1e9
let gm_cell_held_v_outp = v(outp)
let gm_cell_held_v_outn = v(outn)
let gm_cell_held_v_inp = v(inp)
let gm_cell_held_v_inn = v(inn)
let gm_cell_held_v_vcm = v(vcm)
let gm_cell_held_v_vcp = v(vcp)
let gm_cell_held_v_vcn = v(vcn)
let gm_cell_held_v_itail = v(itail)
let gm_cell_held_v_ifold = v(ifold)
let gm_cell_held_v_isink = v(isink)
let gm_cell_held_v_icmfb = v(icmfb)
let gm_cell_held_v_tail = v(xdut.tail)
let gm_cell_held_v_fold_p = v(xdut.fold_p)
let gm_cell_held_v_fold_n = v(xdut.fold_n)
let gm_cell_held_v_fold_ref = v(xdut.fold_ref)
let gm_cell_held_v_sink_p = v(xdut.sink_p)
let gm_cell_held_v_sink_n = v(xdut.sink_n)
let gm_cell_held_v_cmfb_y = v(xdut.cmfb_y)
let gm_cell_held_v_cmfb_x = v(xdut.cmfb_x)
let gm_cell_held_v_cmfb_tail_p = v(xdut.cmfb_tail_p)
let gm_cell_held_v_cmfb_tail_n = v(xdut.cmfb_tail_n)
print gm_cell_held_i_outp_na gm_cell_held_i_outn_na
print gm_cell_held_v_outp gm_cell_held_v_outn gm_cell_held_v_inp gm_cell_held_v_inn gm_cell_held_v_vcm
print gm_cell_held_v_vcp gm_cell_held_v_vcn
print gm_cell_held_v_itail gm_cell_held_v_ifold gm_cell_held_v_isink gm_cell_held_v_icmfb
print gm_cell_held_v_tail gm_cell_held_v_fold_p gm_cell_held_v_fold_n gm_cell_held_v_fold_ref
print gm_cell_held_v_sink_p gm_cell_held_v_sink_n gm_cell_held_v_cmfb_y gm_cell_held_v_cmfb_x
print gm_cell_held_v_cmfb_tail_p gm_cell_held_v_cmfb_tail_n

* TRANSCONDUCTANCE AND FOLDING-NODE POLE, OUTPUTS HELD
* The phase is unwrapped, and the pole is where it has fallen 45 degrees from its value at 1 kHz.
ac dec 50 1k 10g
let gm = i(Vhp) - i(Vhn)
let gm_cell_gm1_us = mag(gm[0]) * 1e6
let phase = cph(gm) * 180 / pi
let gm_cell_gm1_phase_deg = phase[0]
let fallen = phase[0] - phase
meas ac gm_cell_fold_pole_hz when fallen=45
print gm_cell_gm1_us gm_cell_gm1_phase_deg gm_cell_fold_pole_hz

* GAIN, OUTPUTS FREE
alterparam hold=0
reset
ac lin 1 1k 1k
let gain = v(outp) - v(outn)
let gm_cell_gain_1khz = mag(gain)
let gm_cell_gain_phase_deg = cph(gain) * 180 / pi
print gm_cell_gain_1khz gm_cell_gain_phase_deg

* SATURATION OVER THE TAIL SCALE
* Each case holds the outputs at vcm plus and minus the swing and sweeps the tail scale from 0.4 to 2.5 in a DC
* sweep, which carries its solution from step to step; separate operating points at each step on the extracted
* cell settled at times with the folding reference's cascode off. Each row of gm_cell_saturation.txt is one
* step: its tail scale, vcm, the sign of outp's swing and every net's voltage.
if sweep > 0
  setplot const
  let centre = vcm
  let steps = 22
  let levels = vector(3) - 1
  let signs = 1 - 2 * vector(2)
  let points = steps * length(levels) * length(signs)
  let point_scale = vector(points) * 0
  let point_level = vector(points) * 0
  let point_sign = vector(points) * 0
  foreach net outp outn inp inn vcp vcn itail ifold isink icmfb vdd tail fold_p fold_n fold_ref sink_p sink_n cmfb_y cmfb_x cmfb_tail_p cmfb_tail_n
    let point_$net = vector(points) * 0
  end
  let k = 0
  let b = 0
  while b < length(levels)
    let c = 0
    while c < length(signs)
      let now_level = centre + vcm_step * levels[b]
      let now_out = now_level + swing * signs[c]
      alterparam vcm = $&now_level
      alterparam vout = $&now_out
      alterparam hold = 1
      reset
      * Both sweeps start near the nominal tail, whose operating point settles at every corner, and run out
      * towards the ends of the range; one sweep from 0.4 once began from a failed point at ss_125.
      dc Vscale 1.0 2.5 0.1
      let count = length(v(scale))
      let step = 0
      while step < count
        let const.point_scale[const.k] = v(scale)[step]
        let const.point_level[const.k] = const.now_level
        let const.point_sign[const.k] = const.signs[const.c]
        let const.point_vdd[const.k] = v(vdd)[step]
        * A $net[...] target would take the brackets as an index into the variable, so each net has its line
        let const.point_outp[const.k] = v(outp)[step]
        let const.point_outn[const.k] = v(outn)[step]
        let const.point_inp[const.k] = v(inp)[step]
        let const.point_inn[const.k] = v(inn)[step]
        let const.point_vcp[const.k] = v(vcp)[step]
        let const.point_vcn[const.k] = v(vcn)[step]
        let const.point_itail[const.k] = v(itail)[step]
        let const.point_ifold[const.k] = v(ifold)[step]
        let const.point_isink[const.k] = v(isink)[step]
        let const.point_icmfb[const.k] = v(icmfb)[step]
        let const.point_tail[const.k] = v(xdut.tail)[step]
        let const.point_fold_p[const.k] = v(xdut.fold_p)[step]
        let const.point_fold_n[const.k] = v(xdut.fold_n)[step]
        let const.point_fold_ref[const.k] = v(xdut.fold_ref)[step]
        let const.point_sink_p[const.k] = v(xdut.sink_p)[step]
        let const.point_sink_n[const.k] = v(xdut.sink_n)[step]
        let const.point_cmfb_y[const.k] = v(xdut.cmfb_y)[step]
        let const.point_cmfb_x[const.k] = v(xdut.cmfb_x)[step]
        let const.point_cmfb_tail_p[const.k] = v(xdut.cmfb_tail_p)[step]
        let const.point_cmfb_tail_n[const.k] = v(xdut.cmfb_tail_n)[step]
        let const.k = const.k + 1
        let step = step + 1
      end
      setplot const
      dc Vscale 0.9 0.4 -0.1
      let count = length(v(scale))
      let step = 0
      while step < count
        let const.point_scale[const.k] = v(scale)[step]
        let const.point_level[const.k] = const.now_level
        let const.point_sign[const.k] = const.signs[const.c]
        let const.point_vdd[const.k] = v(vdd)[step]
        * A $net[...] target would take the brackets as an index into the variable, so each net has its line
        let const.point_outp[const.k] = v(outp)[step]
        let const.point_outn[const.k] = v(outn)[step]
        let const.point_inp[const.k] = v(inp)[step]
        let const.point_inn[const.k] = v(inn)[step]
        let const.point_vcp[const.k] = v(vcp)[step]
        let const.point_vcn[const.k] = v(vcn)[step]
        let const.point_itail[const.k] = v(itail)[step]
        let const.point_ifold[const.k] = v(ifold)[step]
        let const.point_isink[const.k] = v(isink)[step]
        let const.point_icmfb[const.k] = v(icmfb)[step]
        let const.point_tail[const.k] = v(xdut.tail)[step]
        let const.point_fold_p[const.k] = v(xdut.fold_p)[step]
        let const.point_fold_n[const.k] = v(xdut.fold_n)[step]
        let const.point_fold_ref[const.k] = v(xdut.fold_ref)[step]
        let const.point_sink_p[const.k] = v(xdut.sink_p)[step]
        let const.point_sink_n[const.k] = v(xdut.sink_n)[step]
        let const.point_cmfb_y[const.k] = v(xdut.cmfb_y)[step]
        let const.point_cmfb_x[const.k] = v(xdut.cmfb_x)[step]
        let const.point_cmfb_tail_p[const.k] = v(xdut.cmfb_tail_p)[step]
        let const.point_cmfb_tail_n[const.k] = v(xdut.cmfb_tail_n)[step]
        let const.k = const.k + 1
        let step = step + 1
      end
      setplot const
      setplot const
      destroy all
      let c = c + 1
    end
    let b = b + 1
  end
  let gm_cell_saturation_points = k
  print gm_cell_saturation_points

  setplot new
  let index = vector(points)
  setscale index
  let tail_scale = const.point_scale
  let vcm_level = const.point_level
  let swing_sign = const.point_sign
  foreach net outp outn inp inn vcp vcn itail ifold isink icmfb vdd tail fold_p fold_n fold_ref sink_p sink_n cmfb_y cmfb_x cmfb_tail_p cmfb_tail_n
    let v_$net = const.point_$net
  end
  set wr_singlescale
  set wr_vecnames
  wrdata gm_cell_saturation.txt tail_scale vcm_level swing_sign v_outp v_outn v_inp v_inn v_vcp v_vcn v_itail v_ifold v_isink v_icmfb v_vdd v_tail v_fold_p v_fold_n v_fold_ref v_sink_p v_sink_n v_cmfb_y v_cmfb_x v_cmfb_tail_p v_cmfb_tail_n
else
  let gm_cell_saturation_points = 0
  print gm_cell_saturation_points
end
.endc
.end
