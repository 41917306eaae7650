Common-centroid pairs, input offset at the input common mode

.param vcm=0.75 vdrain=0.5 ifinger=6.5u

* BIAS
Vcm cm 0 {vcm}
Vdiff diff 0 0
Vdrain dr 0 {vdrain}

* MASTER PAIR, 2 UNITS A SIDE
Ea_m ga_m cm diff 0 0.5
Eb_m gb_m cm diff 0 -0.5
Vda_m dr da_m 0
Vdb_m dr db_m 0
Itail_m s_m 0 {4*ifinger}
Xmaster da_m db_m ga_m gb_m s_m 0 cc_pair_master

* SLAVE PAIR, 4 UNITS A SIDE
Ea_s ga_s cm diff 0 0.5
Eb_s gb_s cm diff 0 -0.5
Vda_s dr da_s 0
Vdb_s dr db_s 0
Itail_s s_s 0 {8*ifinger}
Xslave da_s db_s ga_s gb_s s_s 0 cc_pair_slave

* 2-D PAIR, 8 UNITS A SIDE
Ea_x ga_x cm diff 0 0.5
Eb_x gb_x cm diff 0 -0.5
Vda_x dr da_x 0
Vdb_x dr db_x 0
Itail_x s_x 0 {16*ifinger}
Xx4 da_x db_x ga_x gb_x s_x 0 cc_pair_x4

.control
dc Vdiff -40m 40m 0.1m

* Vos is the differential input, ga minus gb, at which the drain currents are equal
foreach cell m s x
  let delta_$cell = i(Vda_$cell) - i(Vdb_$cell)
  let total_$cell = i(Vda_$cell) + i(Vdb_$cell)
end
meas dc vos_master when delta_m=0
meas dc vos_slave when delta_s=0
meas dc vos_x4 when delta_x=0

* gm of one side from the slope at zero input, Id from the drains
meas dc itail_master find total_m at=0
meas dc itail_slave find total_s at=0
meas dc itail_x4 find total_x at=0
meas dc di_master_low find delta_m at=-1m
meas dc di_master_high find delta_m at=1m
meas dc di_slave_low find delta_s at=-1m
meas dc di_slave_high find delta_s at=1m
meas dc di_x4_low find delta_x at=-1m
meas dc di_x4_high find delta_x at=1m

let pair_offset_uv_master = vos_master * 1e6
let pair_offset_uv_slave = vos_slave * 1e6
let pair_offset_uv_x4 = vos_x4 * 1e6
let pair_offset_mv_master = vos_master * 1e3
let pair_offset_mv_slave = vos_slave * 1e3
let pair_offset_mv_x4 = vos_x4 * 1e3
let pair_gm_id_master = (di_master_high - di_master_low) / 2e-3 / (itail_master / 2)
let pair_gm_id_slave = (di_slave_high - di_slave_low) / 2e-3 / (itail_slave / 2)
let pair_gm_id_x4 = (di_x4_high - di_x4_low) / 2e-3 / (itail_x4 / 2)
print pair_offset_uv_master pair_offset_uv_slave pair_offset_uv_x4
print pair_offset_mv_master pair_offset_mv_slave pair_offset_mv_x4
print pair_gm_id_master pair_gm_id_slave pair_gm_id_x4
.endc
.end
