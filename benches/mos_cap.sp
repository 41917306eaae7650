MOS gate capacitor, capacitance against gate voltage at 1 MHz

* The gate is driven and b held at 0 V. Every point is an AC run of its own at the gate's DC voltage,
* since ngspice sweeps no DC source under an AC analysis.
.param vcm=0.593 frequency=1meg step=25m top=1.2
.csparam vcm={vcm}
.csparam frequency={frequency}
.csparam step={step}
.csparam top={top}

* COMMON-MODE LOAD
Vg_cm g_cm 0 dc 0 ac 1
Vb_cm b_cm 0 0
Xcm g_cm b_cm mos_cap_cm

.control
set num_threads=1
set numdgt=10
let omega = 2 * pi * frequency

* C-V SWEEP
* The curve is kept in the constant plot, and each AC plot is dropped once read.
let points = floor(top / step + 0.5) + 1
let cv_vg_v = vector(points) * step
let cv_ff = vector(points) * 0
let k = 0
while k < points
  let gate = cv_vg_v[k]
  alter Vg_cm dc = $&gate
  ac lin 1 $&frequency $&frequency
  let const.cv_ff[k] = -imag(i(Vg_cm)) / omega * 1e15
  setplot const
  destroy ac1
  let k = k + 1
end

let at = floor(0.3 / step + 0.5)
let last = points - 1
let cgate_ff_cm_0v = cv_ff[0]
let cgate_ff_cm_0v3 = cv_ff[at]
let cgate_ff_cm_1v2 = cv_ff[last]
print cgate_ff_cm_0v cgate_ff_cm_0v3 cgate_ff_cm_1v2

* CURVE FILE for the plot, in the run's folder
setplot new
let vg_v = const.cv_vg_v
let cgate_ff = const.cv_ff
setscale vg_v
set wr_singlescale
set wr_vecnames
wrdata mos_cap_cv_cm.txt cgate_ff
setplot const

* AT VCM
alter Vg_cm dc = $&vcm
ac lin 1 $&frequency $&frequency
let cgate_ff_cm_vcm = -imag(i(Vg_cm)) / omega * 1e15
let cgate_vcm_v_cm = vcm
print cgate_vcm_v_cm cgate_ff_cm_vcm
.endc
.end
