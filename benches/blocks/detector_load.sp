peak_det load on the resonator and supply current, enabled and disabled
vsupply vdd 0 {vdd}
* core bias voltage from a unit replica of the core's input device at the bench reference current
vreference supply_reference 0 {vdd}
ireference supply_reference vbn 4.1u
xreplica vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
vp ant_p 0 dc 0 ac 0.5
vn ant_n 0 dc 0 ac 0.5 180
ven en_source 0 {vdd}
vsample_a sample_a_source 0 0
vsample_b sample_b_source 0 0
ren en_source en 300
rsample_a sample_a_source sample_a 300
rsample_b sample_b_source sample_b 300
xdet ant_p ant_n en sample_a sample_b vbn hold_a hold_b vdd 0 peak_det

.control
set num_threads=1
let omega = 2 * pi * 915e6
* ENABLED
* idle current from a transient, since a failed operating point would pass silently
tran 100p 1u
meas tran current_on avg i(vsupply) from=0.8u to=1u
let supply_on_ua = -current_on * 1e6
echo "supply_on_ua = $&supply_on_ua"
ac lin 1 915e6 915e6
let admittance = -i(vp)
let cap_on_ff = imag(admittance) / omega * 1e15
let resistance_on_mohm = 1e-6 / real(admittance)
echo "cap_on_ff = $&cap_on_ff"
echo "resistance_on_mohm = $&resistance_on_mohm"
* DISABLED
alter ven dc = 0
tran 100p 1u
meas tran current_off avg i(vsupply) from=0.8u to=1u
let supply_off_ua = -current_off * 1e6
echo "supply_off_ua = $&supply_off_ua"
ac lin 1 915e6 915e6
let admittance = -i(vp)
let cap_off_ff = imag(admittance) / omega * 1e15
let resistance_off_mohm = 1e-6 / real(admittance)
echo "cap_off_ff = $&cap_off_ff"
echo "resistance_off_mohm = $&resistance_off_mohm"
let cap_change_ff = abs(ac1.cap_on_ff - cap_off_ff)
echo "cap_change_ff = $&cap_change_ff"
.endc
.end
