code_kick: first sample of code 16 after code 15, against a second sample one code period later
* ANTENNA AS IN THE SYSTEM BENCH
* the loop is floating, so only the rectifier's returns hold the common mode
vsupply vdd 0 {vdd}
vreference supply_reference 0 {vdd}
ireference supply_reference vbn 4.1u
xreplica vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
rantenna ant_n loss 20
lantenna loss ant_p 124n
rrect_p ant_p 0 25k
crect_p ant_p 0 240f
rrect_n ant_n 0 25k
crect_n ant_n 0 240f
btone ant_n ant_p i = 2.9e-05 * sin(2 * 3.141592653589793 * 915000000.0 * time)
rtone ant_p ant_n 1meg
* core input stand-in
ccore ant_p ant_n 22f

* LOGIC
* first clear to 320 ns at code 15 with hold_b sampling on to 380 ns, code 16 from 420 ns, hold_b sampled for
* 60 ns from 440 ns, after the logic's settle cycle, and again one code period later; the sample lines rise
* after the start, so that the gates' reset sees the clear
ven en_source 0 {vdd}
vsample_a sample_a_source 0 pwl(0 0 1n 0 1.2n {vdd} 319.8n {vdd} 320n 0)
vsample_b sample_b_source 0 pwl(0 0 1n 0 1.2n {vdd} 379.8n {vdd} 380n 0 440n 0 440.2n {vdd} 499.8n {vdd} 500n 0 560n 0 560.2n {vdd} 619.8n {vdd} 620n 0)
ren en_source en 300
rsample_a sample_a_source sample_a 300
rsample_b sample_b_source sample_b 300
xdet ant_p ant_n en sample_a sample_b vbn hold_a hold_b vdd 0 peak_det
vb0 d0 0 pwl(0 {vdd} 420n {vdd} 420.2n 0)
vb4 d4 0 pwl(0 0 420n 0 420.2n {vdd})
rb0 d0 b0 300
rb1 d0 b1 300
rb2 d0 b2 300
rb3 d0 b3 300
rb4 d4 b4 300
xbank ant_p ant_n b0 b1 b2 b3 b4 vdd 0 tune_bank

.control
set num_threads=1
tran 10p 640n
meas tran v15 find v(hold_b) at=390n
meas tran v16a find v(hold_b) at=510n
meas tran v16b find v(hold_b) at=630n
let error_mv = (v16a - v16b) * 1e3
let step_mv = (v15 - v16b) * 1e3
echo "error_mv = $&error_mv"
echo "step_mv = $&step_mv"
.endc
.end
