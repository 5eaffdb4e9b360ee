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
ven en_source 0 {vdd}
vrst rst_source 0 pwl(0 {vdd} 299.8n {vdd} 300n 0)
vrst_codes rst_codes 0 pulse(0 {vdd} 400n 200p 200p 59.8n 200n)
brst rst_all 0 v = max(v(rst_source), v(rst_codes))
vtake take_source 0 pwl(0 {vdd} 299.8n {vdd} 300n 0 540n 0 540.2n {vdd} 579.8n {vdd} 580n 0)
* kit buffer output resistance
ren en_source en 300
rrst rst_all rst 300
rtake take_source take 300
xdet ant_p ant_n en rst take vbn vdet vbest vdd 0 peak_det

.control
set num_threads=1
tran 10p 6.6u
meas tran vbest_start avg v(vbest) from=590n to=600n
meas tran vbest_end avg v(vbest) from=6.59u to=6.6u
let droop_mv = (vbest_start - vbest_end) * 1e3
* DC level of the follower gates, which only the first clear sets
meas tran gate_start avg v(xdet.gate_p) from=400n to=600n
meas tran gate_end avg v(xdet.gate_p) from=6.4u to=6.6u
let gate_drift_mv = (gate_end - gate_start) * 1e3
echo "gate_drift_mv = $&gate_drift_mv"
echo "vbest_start = $&vbest_start"
echo "vbest_end = $&vbest_end"
echo "droop_mv = $&droop_mv"
.endc
.end
