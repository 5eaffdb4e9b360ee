peak_det vdet against tone amplitude with the search sequence
* RESONATOR AND TONE, PER TERMINAL
* 240 fF and 25 k to ground as the rectifier, 122.5 nH resonating them with the detector, fed through 1 M
vsupply vdd 0 {vdd}
* core bias voltage from a unit replica of the core's input device at the bench reference current
vreference supply_reference 0 {vdd}
ireference supply_reference vbn 4.1u
xreplica vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
.param gain_source = 42
btone_p tone_p 0 v = gain_source * pwl(time, 0, 0.1, 399.8n, 0.1, 400n, 0.15, 599.8n, 0.15, 600n, 0.178, 799.8n, 0.178, 800n, 0.2, 2000n, 0.2) * sin(2 * pi * 915e6 * time)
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

* LOGIC, 50 MHZ, 10 CYCLES A CODE, THE FIRST LEVEL HELD FOR TWO CODES
* rst and take rise after the start, so that the gates' reset sees the clear's rising edge
* A 15-cycle first clear with rst and take together, as the search runs it, then rst for 3 cycles of each code
* and take for 2 cycles after the compares.
ven en_source 0 {vdd}
vrst rst_source 0 pwl(0 0 1n 0 1.2n {vdd} 299.8n {vdd} 300n 0 400n 0 400.2n {vdd} 459.8n {vdd} 460n 0 600n 0 600.2n {vdd} 659.8n {vdd} 660n 0 800n 0 800.2n {vdd} 859.8n {vdd} 860n 0 1000n 0 1000.2n {vdd} 1059.8n {vdd} 1060n 0)
vtake take_source 0 pwl(0 0 1n 0 1.2n {vdd} 299.8n {vdd} 300n 0 540n 0 540.2n {vdd} 579.8n {vdd} 580n 0 740n 0 740.2n {vdd} 779.8n {vdd} 780n 0 940n 0 940.2n {vdd} 979.8n {vdd} 980n 0)
* kit buffer output resistance
ren en_source en 300
rrst rst_source rst 300
rtake take_source take 300
xdet ant_p ant_n en rst take vbn vdet vbest vdd 0 peak_det

.control
set num_threads=1
* tight reltol for the floating follower gates, as in the detector_droop deck
option reltol=1e-5
tran 10p 1200n
* vdet over the two compare cycles of each level
meas tran vdet_100 avg v(vdet) from=300n to=340n
meas tran vdet_150 avg v(vdet) from=500n to=540n
meas tran vdet_178 avg v(vdet) from=700n to=740n
meas tran vdet_200 avg v(vdet) from=900n to=940n
meas tran vbest_200 avg v(vbest) from=980n to=1000n
* the same level sampled again one code later, to show that the first sample had settled
meas tran vdet_again avg v(vdet) from=1100n to=1140n
* settling and ripple over the two compare cycles of the last level
meas tran vdet_first find v(vdet) at=900n
meas tran vdet_second find v(vdet) at=920n
meas tran ripple_200 pp v(vdet) from=900n to=940n
let settle_first_mv = (vdet_first - vdet_second) * 1e3
let ripple_mv = ripple_200 * 1e3
let take_error_mv = (vbest_200 - vdet_200) * 1e3
meas tran swing_100 pp v(ant_p) from=300n to=340n
meas tran swing_150 pp v(ant_p) from=500n to=540n
meas tran swing_178 pp v(ant_p) from=700n to=740n
meas tran swing_200 pp v(ant_p) from=900n to=940n
let amplitude_100 = swing_100 / 2
let amplitude_150 = swing_150 / 2
let amplitude_178 = swing_178 / 2
let amplitude_200 = swing_200 / 2
* vdet falls as the valleys deepen
let rise_178_to_200 = vdet_178 - vdet_200
let rise_100_to_150 = vdet_100 - vdet_150
let rise_150_to_178 = vdet_150 - vdet_178
echo "amplitude_100 = $&amplitude_100"
echo "amplitude_150 = $&amplitude_150"
echo "amplitude_178 = $&amplitude_178"
echo "amplitude_200 = $&amplitude_200"
echo "vdet_100 = $&vdet_100"
echo "vdet_150 = $&vdet_150"
echo "vdet_178 = $&vdet_178"
echo "vdet_200 = $&vdet_200"
echo "vbest_200 = $&vbest_200"
echo "rise_100_to_150 = $&rise_100_to_150"
echo "rise_150_to_178 = $&rise_150_to_178"
echo "rise_178_to_200 = $&rise_178_to_200"
echo "settle_first_mv = $&settle_first_mv"
echo "ripple_mv = $&ripple_mv"
echo "take_error_mv = $&take_error_mv"
let capture_error_mv = (vdet_200 - vdet_again) * 1e3
let slope_mv_per_db = rise_178_to_200 * 1e3 / (20 * log10(amplitude_200 / amplitude_178))
echo "capture_error_mv = $&capture_error_mv"
echo "slope_mv_per_db = $&slope_mv_per_db"
meas tran supply avg i(vsupply) from=900n to=940n
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
