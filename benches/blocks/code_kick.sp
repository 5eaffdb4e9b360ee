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
* first clear to 300 ns at code 15, code 16 from 600 ns, rst for 60 ns at 400, 600 and 800 ns
ven en_source 0 {vdd}
vrst rst_source 0 pwl(0 {vdd} 299.8n {vdd} 300n 0 400n 0 400.2n {vdd} 459.8n {vdd} 460n 0 600n 0 600.2n {vdd} 659.8n {vdd} 660n 0 800n 0 800.2n {vdd} 859.8n {vdd} 860n 0)
vtake take_source 0 pwl(0 {vdd} 299.8n {vdd} 300n 0)
ren en_source en 300
rrst rst_source rst 300
rtake take_source take 300
xdet ant_p ant_n en rst take vbn vdet vbest vdd 0 peak_det
vb0 d0 0 pwl(0 {vdd} 600n {vdd} 600.2n 0)
vb4 d4 0 pwl(0 0 600n 0 600.2n {vdd})
rb0 d0 b0 300
rb1 d0 b1 300
rb2 d0 b2 300
rb3 d0 b3 300
rb4 d4 b4 300
xbank ant_p ant_n b0 b1 b2 b3 b4 vdd 0 tune_bank

.control
set num_threads=1
tran 10p 900n
meas tran v15 find v(vdet) at=470n
meas tran v16a find v(vdet) at=670n
meas tran v16b find v(vdet) at=870n
let error_mv = (v16a - v16b) * 1e3
let step_mv = (v15 - v16b) * 1e3
echo "error_mv = $&error_mv"
echo "step_mv = $&step_mv"
.endc
.end
