peak_det vbest droop over a 6.4 us search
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

* LOGIC, 50 MHZ, A 15-CYCLE FIRST CLEAR, ONE TAKE AND THEN 32 CODES WITH TAKE LOW
* rst and take rise after the start, so that the gates' reset sees the clear's rising edge
ven en_source 0 {vdd}
vrst rst_source 0 pwl(0 0 1n 0 1.2n {vdd} 299.8n {vdd} 300n 0)
vrst_codes rst_codes 0 pulse(0 {vdd} 400n 200p 200p 59.8n 200n)
brst rst_all 0 v = max(v(rst_source), v(rst_codes))
vtake take_source 0 pwl(0 0 1n 0 1.2n {vdd} 299.8n {vdd} 300n 0 540n 0 540.2n {vdd} 579.8n {vdd} 580n 0)
* kit buffer output resistance
ren en_source en 300
rrst rst_all rst 300
rtake take_source take 300
xdet ant_p ant_n en rst take vbn vdet vbest vdd 0 peak_det

.control
set num_threads=1
* Tighten reltol: a floating gate integrates the solver's charge error, and at the default 1e-3 a 0.1 pF
* coupler's gate drifted 1.6 mV in 0.8 us at ss_cold with 0.1 pA through its devices (2 us, 1e-5: 0.002 mV)
option reltol=1e-5
tran 10p 6.6u
meas tran vbest_start avg v(vbest) from=590n to=600n
meas tran vbest_end avg v(vbest) from=6.59u to=6.6u
let droop_mv = (vbest_start - vbest_end) * 1e3
* DC level of the follower gates, which only the first clear sets
meas tran gate_start avg v(xdet.gate_p) from=400n to=600n
meas tran gate_end avg v(xdet.gate_p) from=6.4u to=6.6u
let gate_drift_mv = (gate_end - gate_start) * 1e3
echo "gate_drift_mv = $&gate_drift_mv"
meas tran gate_n_start avg v(xdet.gate_n) from=400n to=600n
meas tran gate_n_end avg v(xdet.gate_n) from=6.4u to=6.6u
let gate_n_drift_mv = (gate_n_end - gate_n_start) * 1e3
echo "gate_n_drift_mv = $&gate_n_drift_mv"
* gates' DC level at the end of the clear, after their release
meas tran gate_level avg v(xdet.gate_p) from=200n to=298n
let gate_level_mv = gate_level * 1e3
echo "gate_level_mv = $&gate_level_mv"
* gates released inside the clear, which starts at 0
let half = v(vdd)[0] / 2
meas tran reset_release when v(xdet.reset)=$&half fall=1
let reset_release_ns = reset_release * 1e9
echo "reset_release_ns = $&reset_release_ns"
* code 0 sampled again after the clear against the vbest that the clear left, same tone
meas tran vdet_code0 avg v(vdet) from=480n to=530n
meas tran vbest_code0 avg v(vbest) from=480n to=530n
let first_code_error_mv = (vdet_code0 - vbest_code0) * 1e3
echo "first_code_error_mv = $&first_code_error_mv"
echo "vbest_start = $&vbest_start"
echo "vbest_end = $&vbest_end"
echo "droop_mv = $&droop_mv"
.endc
.end
