peak_det held level against tone amplitude with the search sequence
* RESONATOR AND TONE, PER TERMINAL
* 240 fF and 25 k to ground as the rectifier, 122.5 nH resonating them with the detector, fed through 1 M
vsupply vdd 0 {vdd}
* core bias voltage from a unit replica of the core's input device at the bench reference current
vreference supply_reference 0 {vdd}
ireference supply_reference vbn 4.1u
xreplica vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
.param gain_source = 42
btone_p tone_p 0 v = gain_source * pwl(time, 0, 0.1, 419.8n, 0.1, 420n, 0.15, 519.8n, 0.15, 520n, 0.178, 619.8n, 0.178, 620n, 0.2, 2000n, 0.2) * sin(2 * pi * 915e6 * time)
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

* LOGIC, 50 MHZ, 100 NS A CODE, EVERY RISING LEVEL TAKEN
* sample_a and sample_b rise after the start, so that the gates' reset sees the clear's rising edge
* A 16-cycle first clear with both lines high, as the search runs it, then the non-best hold's line for the first
* 3 cycles of each code: code 0 (100 mV) into hold_b, not taken; 150 mV into hold_b, 178 mV into hold_a and
* 200 mV into hold_b, each taken; 200 mV twice more into hold_a, not taken. The search's settle cycle is left
* out, since the tone steps here without a bank kick.
ven en_source 0 {vdd}
vsample_a sample_a_source 0 pwl(0 0 1n 0 1.2n {vdd} 319.8n {vdd} 320n 0 520n 0 520.2n {vdd} 579.8n {vdd} 580n 0 720n 0 720.2n {vdd} 779.8n {vdd} 780n 0 820n 0 820.2n {vdd} 879.8n {vdd} 880n 0)
vsample_b sample_b_source 0 pwl(0 0 1n 0 1.2n {vdd} 379.8n {vdd} 380n 0 420n 0 420.2n {vdd} 479.8n {vdd} 480n 0 620n 0 620.2n {vdd} 679.8n {vdd} 680n 0)
* kit buffer output resistance
ren en_source en 300
rsample_a sample_a_source sample_a 300
rsample_b sample_b_source sample_b 300
xdet ant_p ant_n en sample_a sample_b vbn hold_a hold_b vdd 0 peak_det

.control
set num_threads=1
* tight reltol for the floating follower gates, as in the detector_droop deck
option reltol=1e-5
tran 10p 920n
* each level's hold over its release and compare cycles, after the release edge
meas tran level_100 avg v(hold_b) from=385n to=420n
meas tran level_150 avg v(hold_b) from=485n to=520n
meas tran level_178 avg v(hold_a) from=585n to=620n
meas tran level_200 avg v(hold_b) from=685n to=720n
* 200 mV in the other hold one code later, as the comparator sees two equal codes
meas tran level_200_other avg v(hold_a) from=785n to=820n
meas tran level_200_held avg v(hold_b) from=785n to=820n
* the same level sampled again into the same hold one code later, to show that the first sample had settled
meas tran level_again avg v(hold_a) from=885n to=920n
* settling and ripple over the release and compare cycles of the last level
meas tran level_release find v(hold_b) at=685n
meas tran level_compare find v(hold_b) at=720n
meas tran ripple_200 pp v(hold_b) from=685n to=720n
let settle_mv = (level_release - level_compare) * 1e3
let ripple_mv = ripple_200 * 1e3
let hold_error_mv = (level_200_other - level_200_held) * 1e3
meas tran swing_100 pp v(ant_p) from=385n to=420n
meas tran swing_150 pp v(ant_p) from=485n to=520n
meas tran swing_178 pp v(ant_p) from=585n to=620n
meas tran swing_200 pp v(ant_p) from=685n to=720n
let amplitude_100 = swing_100 / 2
let amplitude_150 = swing_150 / 2
let amplitude_178 = swing_178 / 2
let amplitude_200 = swing_200 / 2
* the held level falls as the valleys deepen
let rise_178_to_200 = level_178 - level_200
let rise_100_to_150 = level_100 - level_150
let rise_150_to_178 = level_150 - level_178
echo "amplitude_100 = $&amplitude_100"
echo "amplitude_150 = $&amplitude_150"
echo "amplitude_178 = $&amplitude_178"
echo "amplitude_200 = $&amplitude_200"
echo "level_100 = $&level_100"
echo "level_150 = $&level_150"
echo "level_178 = $&level_178"
echo "level_200 = $&level_200"
echo "level_200_other = $&level_200_other"
echo "rise_100_to_150 = $&rise_100_to_150"
echo "rise_150_to_178 = $&rise_150_to_178"
echo "rise_178_to_200 = $&rise_178_to_200"
echo "settle_mv = $&settle_mv"
echo "ripple_mv = $&ripple_mv"
echo "hold_error_mv = $&hold_error_mv"
let capture_error_mv = (level_200_other - level_again) * 1e3
let slope_mv_per_db = rise_178_to_200 * 1e3 / (20 * log10(amplitude_200 / amplitude_178))
echo "capture_error_mv = $&capture_error_mv"
echo "slope_mv_per_db = $&slope_mv_per_db"
meas tran supply avg i(vsupply) from=685n to=720n
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
