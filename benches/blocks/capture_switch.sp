peak_det capture switches: time constant and settling into the hold capacitors at each input level
vsupply vdd 0 {vdd}
vreference supply_reference 0 {vdd}
ireference supply_reference vbn 4.1u
xreplica vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58

* VALLEY NODE FORCED
* a 50 mV step up at 100 ns and down at 300 ns, each inside a 60 ns window with sample_a and sample_b high
* both lines high also reset the followers' gates, which the forced valley node makes harmless
.param level=0.3
vvalley forced 0 pwl(0 {level - 0.05} 100n {level - 0.05} 100.2n {level} 300n {level} 300.2n {level - 0.05})
rvalley forced xdet.valley 10
vant_p ant_p 0 0
vant_n ant_n 0 0
ven en_source 0 {vdd}
vsample sample_source 0 pulse(0 {vdd} 0 200p 200p 59.8n 100n)
ren en_source en 300
rsample_a sample_source sample_a 300
rsample_b sample_source sample_b 300
xdet ant_p ant_n en sample_a sample_b vbn hold_a hold_b vdd 0 peak_det

.control
set num_threads=1
tran 20p 400n
meas tran high find v(forced) at=200n
meas tran low find v(forced) at=90n
let rise_63 = high - (high - low) * exp(-1)
let fall_63 = low + (high - low) * exp(-1)
meas tran rise_a when v(hold_a) = rise_63 rise=1 from=100n
meas tran rise_b when v(hold_b) = rise_63 rise=1 from=100n
meas tran fall_a when v(hold_a) = fall_63 fall=1 from=300n
meas tran fall_b when v(hold_b) = fall_63 fall=1 from=300n
meas tran hold_a_40 find v(hold_a) at=140n
meas tran hold_a_60 find v(hold_a) at=159n
let tau_rise_a_ns = (rise_a - 100.2n) * 1e9
let tau_rise_b_ns = (rise_b - 100.2n) * 1e9
let tau_fall_a_ns = (fall_a - 300.2n) * 1e9
let tau_fall_b_ns = (fall_b - 300.2n) * 1e9
let error_40_mv = (high - hold_a_40) * 1e3
let error_60_mv = (high - hold_a_60) * 1e3
echo "tau_rise_a_ns = $&tau_rise_a_ns"
echo "tau_rise_b_ns = $&tau_rise_b_ns"
echo "tau_fall_a_ns = $&tau_fall_a_ns"
echo "tau_fall_b_ns = $&tau_fall_b_ns"
echo "error_40_mv = $&error_40_mv"
echo "error_60_mv = $&error_60_mv"
.endc
.end
