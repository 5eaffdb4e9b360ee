core_admittance: the core alone across the antenna pins at 915 MHz, bias from bench sources

* SUPPLY AND BIAS
* vgb and vcas at the bias block's values at the typical corner
vdd vdd 0 {vdd}
vgate vgb 0 0.568
vcascode vcas 0 0.877
xcore ant_p ant_n out_p out_n vgb vcas 0 lna_core

* DIFFERENTIAL DRIVE, 1 V ACROSS THE ANTENNA PINS
vdrive_p ant_p 0 dc 0 ac 0.5
vdrive_n ant_n 0 dc 0 ac -0.5

* BENCH LOADS
lload_p vdd loss_p 40n
rloss_p loss_p out_p 23
lload_n vdd loss_n 40n
rloss_n loss_n out_n 23
rnext out_p out_n 10k

.control
set num_threads=1
op
ac lin 1 915meg 915meg
let omega = 2 * pi * 915e6
let admittance = -i(vdrive_p) / (v(ant_p) - v(ant_n))
let input_r_kohm = 1e-3 / real(admittance)
let input_c_ff = 1e15 * imag(admittance) / omega
let gain = abs((v(out_p) - v(out_n)) / (v(ant_p) - v(ant_n)))
let pin_gain_db = 20 * log10(gain)
print input_r_kohm input_c_ff pin_gain_db
.endc
.end
