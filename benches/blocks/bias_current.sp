bias_current: core current against the reference, M1 headroom, bias supply current

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcore_p vdd vdd_core_p 0
vcore_n vdd vdd_core_n 0
vbias vdd vdd_bias 0
iref vdd_bias reference dc 4.1u
rref vdd_bias reference 10meg
viref reference iref 0

* BLOCKS
xbias iref vgb vcas 0 lna_bias
xcore ant_p ant_n out_p out_n vgb vcas 0 lna_core

* BENCH LOADS
rrect_p ant_p 0 25k
crect_p ant_p 0 240f
rrect_n ant_n 0 25k
crect_n ant_n 0 240f
lload_p vdd_core_p loss_p 40n
rloss_p loss_p out_p 23
lload_n vdd_core_n loss_n 40n
rloss_n loss_n out_n 23
rnext out_p out_n 10k

.control
set num_threads=1
op
let m1_current_ua = 1e6 * i(vcore_p)
let m1_ratio_error_pct = 100 * (i(vcore_p) / (11 * i(viref)) - 1)
let m1_pair_mismatch_pct = 100 * (i(vcore_p) / i(vcore_n) - 1)
let m1_vds_mv = 1000 * v(xcore.dp)
let m1_vdsat_mv = 1000 * @m.xcore.xm1p1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m1_headroom_mv = m1_vds_mv - m1_vdsat_mv
let replica_vds_mv = 1000 * v(xbias.replica)
let vgb_mv = 1000 * v(vgb)
let vcas_mv = 1000 * v(vcas)
let op_core_ua = 1e6 * (i(vcore_p) + i(vcore_n))
set op_core = "$&op_core_ua"
print m1_current_ua m1_ratio_error_pct m1_pair_mismatch_pct
print m1_vds_mv replica_vds_mv m1_vdsat_mv m1_headroom_mv vgb_mv vcas_mv

* TRANSIENT CHECK OF THE OPERATING POINT
tran 10n 20u
meas tran bias_average avg i(vbias) from=19u to=20u
meas tran core_average_p avg i(vcore_p) from=19u to=20u
meas tran core_average_n avg i(vcore_n) from=19u to=20u
let bias_supply_ua = 1e6 * bias_average
let core_supply_ua = 1e6 * (core_average_p + core_average_n)
let op_check_pct = 100 * ($op_core / core_supply_ua - 1)
print bias_supply_ua core_supply_ua op_check_pct
.endc
.end
