peak_det held level droop over a 4.2 us search
* RESONATOR AND TONE, PER TERMINAL
* 240 fF and 25 k to ground as the rectifier, 122.5 nH resonating them with the detector, fed through 1 M
vsupply vdd 0 {vdd}
* core bias voltage from a unit replica of the core's input device at the bench reference current
vreference supply_reference 0 {vdd}
ireference supply_reference vbn 4.1u
xreplica vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
.param gain_source = 38.5
btone_p tone_p 0 v = gain_source * 0.2 * sin(2 * pi * 915e6 * time)
btone_n tone_n 0 v = -v(tone_p)
rsource_p tone_p ant_p 1meg
rsource_n tone_n ant_n 1meg
crectifier_p ant_p 0 240f
crectifier_n ant_n 0 240f
rrectifier_p ant_p return 25k
rrectifier_n ant_n return 25k
ltank_p ant_p return 122.5n
ltank_n ant_n return 122.5n
* the harvester's DC level on the antenna, through the rectifier's returns
.param antenna_dc=0
vreturn return 0 {antenna_dc}

* LOGIC, 50 MHZ, A 16-CYCLE FIRST CLEAR AND 32 CODES WITH HOLD_A HOLDING THE BEST
* sample_a and sample_b rise after the start, so that the gates' reset sees the clear's rising edge
ven en_source 0 {vdd}
vsample_a sample_a_source 0 pwl(0 0 1n 0 1.2n {vdd} 319.8n {vdd} 320n 0)
vsample_b_clear sample_b_clear 0 pwl(0 0 1n 0 1.2n {vdd} 399.8n {vdd} 400n 0)
vsample_b_codes sample_b_codes 0 pulse(0 {vdd} 460n 200p 200p 59.8n 120n)
bsample_b sample_b_source 0 v = max(v(sample_b_clear), v(sample_b_codes))
* kit buffer output resistance
ren en_source en 300
rsample_a sample_a_source sample_a 300
rsample_b sample_b_source sample_b 300
xdet ant_p ant_n en sample_a sample_b vbn hold_a hold_b vdd 0 peak_det

.control
set num_threads=1
* Tighten reltol: the floating follower gates integrate the solver's error in the followers' and reset pairs'
* charge. At ss_hot they moved -2.7 to -11.9 mV over a 3.5 us search at 1e-3 (50 to 7.5 ps steps) against
* -0.42 mV at 1e-5 and 7.5 ps, which 1e-6 and 3.75 ps repeated to 0.02 mV.
option reltol=1e-5
tran 10p 4.16u
* hold_a from code 0's release cycle to code 31's compare
meas tran hold_a_start avg v(hold_a) from=380n to=400n
meas tran hold_a_end avg v(hold_a) from=4.14u to=4.16u
let droop_mv = (hold_a_start - hold_a_end) * 1e3
* DC level of the follower gates, which only the first clear sets
meas tran gate_start avg v(xdet.gate_p) from=320n to=520n
meas tran gate_end avg v(xdet.gate_p) from=3.96u to=4.16u
let gate_drift_mv = (gate_end - gate_start) * 1e3
echo "gate_drift_mv = $&gate_drift_mv"
meas tran gate_n_start avg v(xdet.gate_n) from=320n to=520n
meas tran gate_n_end avg v(xdet.gate_n) from=3.96u to=4.16u
let gate_n_drift_mv = (gate_n_end - gate_n_start) * 1e3
echo "gate_n_drift_mv = $&gate_n_drift_mv"
* gates' DC level at the end of the clear, after their release
meas tran gate_level avg v(xdet.gate_p) from=200n to=318n
let gate_level_mv = gate_level * 1e3
echo "gate_level_mv = $&gate_level_mv"
* gates released inside the clear, which starts at 0
let half = v(vdd)[0] / 2
meas tran reset_release when v(xdet.reset)=$&half fall=1
let reset_release_ns = reset_release * 1e9
echo "reset_release_ns = $&reset_release_ns"
* code 0 sampled again into hold_b against the hold_a that the clear left, same tone, before code 0's compare
meas tran hold_b_code0 avg v(hold_b) from=405n to=420n
meas tran hold_a_code0 avg v(hold_a) from=405n to=420n
let first_code_error_mv = (hold_b_code0 - hold_a_code0) * 1e3
echo "first_code_error_mv = $&first_code_error_mv"
echo "hold_a_start = $&hold_a_start"
echo "hold_a_end = $&hold_a_end"
echo "droop_mv = $&droop_mv"
.endc
.end
