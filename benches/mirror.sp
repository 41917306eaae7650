Current mirrors, output current against the reference with every drain at its planned Vds

* The reference drain sits at the outputs' Vds, as under the low-voltage cascode of the bias block,
* so the ratio error is the layout's and not the devices' output conductance.
.param vds_tail=0.2 iref_tail=5u
.param vsd_load=0.25 iref_load=2.5u
* The tails run at the sizing's master tail current and tail node, so the 2 reference units carry half the master's current
.param vds_tails=0.30 iref_tails=2.715u
.csparam iref_tail={iref_tail}
.csparam iref_load={iref_load}
.csparam vds_tail={vds_tail}
.csparam vsd_load={vsd_load}
.csparam iref_tails={iref_tails}
.csparam vds_tails={vds_tails}

* NMOS TAIL MIRROR
Vg_t g_t 0 0.4
Vdr_t dr_t 0 {vds_tail}
Vd1_t d1_t 0 {vds_tail}
Vd2_t d2_t 0 {vds_tail}
Xtail dr_t d1_t d2_t g_t 0 0 mirror_tail

* PMOS LOAD MIRROR
Vdd vdd 0 {vdd}
Vsg_l vdd g_l 0.5
Vdr_l vdd dr_l {vsd_load}
Vd1_l vdd d1_l {vsd_load}
Vd2_l vdd d2_l {vsd_load}
Xload dr_l d1_l d2_l g_l vdd vdd mirror_load

* NMOS MASTER AND SLAVE TAILS
Vg_s g_s 0 0.4
Vdr_s dr_s 0 {vds_tails}
Vd1_s d1_s 0 {vds_tails}
Vd2_s d2_s 0 {vds_tails}
Xtails dr_s d1_s d2_s g_s 0 0 mirror_tails

.control
* gate found where the reference carries its current, gm/Id from the same sweep
dc Vg_t 0.15 0.9 0.5m
let iref = -i(Vdr_t)
let gmid = deriv(iref) / iref
let share = iref / iref_tail
let i_d1 = -i(Vd1_t)
let i_d2 = -i(Vd2_t)
meas dc vgs_tail when share=1
meas dc mirror_gm_id_tail find gmid when share=1
meas dc i_d1_tail find i_d1 when share=1
meas dc i_d2_tail find i_d2 when share=1
let mirror_i_ua_tail_dr = iref_tail * 1e6
let mirror_i_ua_tail_d1 = i_d1_tail * 1e6
let mirror_i_ua_tail_d2 = i_d2_tail * 1e6
print vgs_tail mirror_gm_id_tail mirror_i_ua_tail_dr mirror_i_ua_tail_d1 mirror_i_ua_tail_d2

* output 1 against its own Vds, gate held
alter Vg_t dc = $&vgs_tail
let low = vds_tail - 0.01
let high = vds_tail + 0.01
dc Vd1_t $&low $&high 1m
let i_d1 = -i(Vd1_t)
let mirror_vds_pct_per_10mv_tail = 100 * (i_d1[20] - i_d1[0]) / 2 / i_d1[10]
print mirror_vds_pct_per_10mv_tail

dc Vsg_l 0.15 0.9 0.5m
let iref = -i(Vdr_l)
let gmid = deriv(iref) / iref
let share = iref / iref_load
let i_d1 = -i(Vd1_l)
let i_d2 = -i(Vd2_l)
meas dc vsg_load when share=1
meas dc mirror_gm_id_load find gmid when share=1
meas dc i_d1_load find i_d1 when share=1
meas dc i_d2_load find i_d2 when share=1
let mirror_i_ua_load_dr = iref_load * 1e6
let mirror_i_ua_load_d1 = i_d1_load * 1e6
let mirror_i_ua_load_d2 = i_d2_load * 1e6
print vsg_load mirror_gm_id_load mirror_i_ua_load_dr mirror_i_ua_load_d1 mirror_i_ua_load_d2

alter Vsg_l dc = $&vsg_load
let low = vsd_load - 0.01
let high = vsd_load + 0.01
dc Vd1_l $&low $&high 1m
let i_d1 = -i(Vd1_l)
let mirror_vds_pct_per_10mv_load = 100 * (i_d1[20] - i_d1[0]) / 2 / i_d1[10]
print mirror_vds_pct_per_10mv_load

dc Vg_s 0.15 0.9 0.5m
let iref = -i(Vdr_s)
let gmid = deriv(iref) / iref
let share = iref / iref_tails
let i_d1 = -i(Vd1_s)
let i_d2 = -i(Vd2_s)
meas dc vgs_tails when share=1
meas dc mirror_gm_id_tails find gmid when share=1
meas dc i_d1_tails find i_d1 when share=1
meas dc i_d2_tails find i_d2 when share=1
let mirror_i_ua_tails_dr = iref_tails * 1e6
let mirror_i_ua_tails_d1 = i_d1_tails * 1e6
let mirror_i_ua_tails_d2 = i_d2_tails * 1e6
print vgs_tails mirror_gm_id_tails mirror_i_ua_tails_dr mirror_i_ua_tails_d1 mirror_i_ua_tails_d2

alter Vg_s dc = $&vgs_tails
let low = vds_tails - 0.01
let high = vds_tails + 0.01
dc Vd1_s $&low $&high 1m
let i_d1 = -i(Vd1_s)
let mirror_vds_pct_per_10mv_tails = 100 * (i_d1[20] - i_d1[0]) / 2 / i_d1[10]
print mirror_vds_pct_per_10mv_tails
.endc
.end
