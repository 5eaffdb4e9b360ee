peak_det vbest droop over a 6.4 us search
* RESONATOR AND TONE, PER TERMINAL
* 240 fF and 25 k to ground as the rectifier, 126 nH resonating them, fed through 1 M
vsupply vdd 0 {vdd}
* core bias voltage from a unit replica of the core's input device at 4 uA
vreference supply_reference 0 {vdd}
ireference supply_reference vbn 4u
xreplica vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=0.725 pd=5.58 as=0.725 ps=5.58
.param gain_source = 42.1
btone_p tone_p 0 v = gain_source * 0.2 * sin(2 * pi * 915e6 * time)
btone_n tone_n 0 v = -v(tone_p)
rsource_p tone_p ant_p 1meg
rsource_n tone_n ant_n 1meg
crectifier_p ant_p 0 240f
crectifier_n ant_n 0 240f
rrectifier_p ant_p 0 25k
rrectifier_n ant_n 0 25k
ltank_p ant_p 0 126n
ltank_n ant_n 0 126n

* LOGIC, 50 MHZ, ONE TAKE AND THEN 32 CODES WITH TAKE LOW
* Before the first code rst and take together load both capacitors from the valley node.
ven en_source 0 {vdd}
vrst rst_source 0 pulse(0 {vdd} 0 200p 200p 59.8n 200n)
vtake take_source 0 pwl(0 {vdd} 59.8n {vdd} 60n 0 140n 0 140.2n {vdd} 179.8n {vdd} 180n 0)
* kit buffer output resistance
ren en_source en 300
rrst rst_source rst 300
rtake take_source take 300
xdet ant_p ant_n en rst take vbn vdet vbest vdd 0 peak_det

.control
set num_threads=1
tran 10p 6.6u
meas tran vbest_start avg v(vbest) from=190n to=200n
meas tran vbest_end avg v(vbest) from=6.59u to=6.6u
let droop_mv = (vbest_start - vbest_end) * 1e3
echo "vbest_start = $&vbest_start"
echo "vbest_end = $&vbest_end"
echo "droop_mv = $&droop_mv"
.endc
.end
