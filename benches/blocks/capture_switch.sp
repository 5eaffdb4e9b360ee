peak_det capture switches: time constant and settling into the hold capacitors at each input level
vsupply vdd 0 {vdd}
vreference supply_reference 0 {vdd}
ireference supply_reference vbn 4.1u
xreplica vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58

* VALLEY NODE FORCED
* a 50 mV step up at 100 ns and down at 300 ns, each inside a 60 ns window with rst and take high
.param level=0.3
vvalley forced 0 pwl(0 {level - 0.05} 100n {level - 0.05} 100.2n {level} 300n {level} 300.2n {level - 0.05})
rvalley forced xdet.valley 10
vant_p ant_p 0 0
vant_n ant_n 0 0
ven en_source 0 {vdd}
vrst rst_source 0 pulse(0 {vdd} 0 200p 200p 59.8n 100n)
ren en_source en 300
rrst rst_source rst 300
rtake rst_source take 300
xdet ant_p ant_n en rst take vbn vdet vbest vdd 0 peak_det

.control
set num_threads=1
tran 20p 400n
meas tran high find v(forced) at=200n
meas tran low find v(forced) at=90n
let rise_63 = high - (high - low) * exp(-1)
let fall_63 = low + (high - low) * exp(-1)
meas tran rise_det when v(vdet) = rise_63 rise=1 from=100n
meas tran rise_best when v(vbest) = rise_63 rise=1 from=100n
meas tran fall_det when v(vdet) = fall_63 fall=1 from=300n
meas tran fall_best when v(vbest) = fall_63 fall=1 from=300n
meas tran det_40 find v(vdet) at=140n
meas tran det_60 find v(vdet) at=159n
meas tran best_60 find v(vbest) at=159n
let tau_rise_det_ns = (rise_det - 100.2n) * 1e9
let tau_rise_best_ns = (rise_best - 100.2n) * 1e9
let tau_fall_det_ns = (fall_det - 300.2n) * 1e9
let tau_fall_best_ns = (fall_best - 300.2n) * 1e9
let error_40_mv = (high - det_40) * 1e3
let error_60_mv = (high - det_60) * 1e3
echo "tau_rise_det_ns = $&tau_rise_det_ns"
echo "tau_rise_best_ns = $&tau_rise_best_ns"
echo "tau_fall_det_ns = $&tau_fall_det_ns"
echo "tau_fall_best_ns = $&tau_fall_best_ns"
echo "error_40_mv = $&error_40_mv"
echo "error_60_mv = $&error_60_mv"
.endc
.end
