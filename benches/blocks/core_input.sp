core_input: input admittance of the core across the antenna at 915 MHz, with and without the gate ladders

* SUPPLY, REFERENCE AND BLOCKS
vdd vdd 0 {vdd}
iref vdd reference dc 4.1u
rref vdd reference 10meg
xbias reference vgb vcas 0 lna_bias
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

* LADDER COPY, DRIVEN ALONE
* same segments as one gate ladder of the core, far end at AC ground
vladder ladder 0 dc 0 ac 1
xladder1 ladder ladder1 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder2 ladder1 ladder2 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder3 ladder2 ladder3 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder4 ladder3 ladder4 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder5 ladder4 ladder5 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder6 ladder5 ladder6 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder7 ladder6 ladder7 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder8 ladder7 ladder8 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder9 ladder8 ladder9 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder10 ladder9 ladder10 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder11 ladder10 ladder11 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder12 ladder11 ladder12 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder13 ladder12 ladder13 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder14 ladder13 ladder14 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder15 ladder14 ladder15 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder16 ladder15 ladder16 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder17 ladder16 ladder17 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder18 ladder17 ladder18 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder19 ladder18 ladder19 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder20 ladder19 ladder20 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder21 ladder20 ladder21 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder22 ladder21 ladder22 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder23 ladder22 ladder23 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder24 ladder23 ladder24 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder25 ladder24 ladder25 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder26 ladder25 ladder26 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder27 ladder26 ladder27 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder28 ladder27 ladder28 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder29 ladder28 ladder29 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder30 ladder29 ladder30 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder31 ladder30 ladder31 0 sky130_fd_pr__res_high_po W=0.35 L=17.56
xladder32 ladder31 0 0 sky130_fd_pr__res_high_po W=0.35 L=17.56

* CGD OF ONE M1 UNIT AND CAPACITANCE OF ONE NEUTRALISER UNIT
* biased at the core's operating point, set below from the operating point
vunit_gate unit_gate 0 dc 0.57
vunit_drain unit_drain 0 dc 0.25 ac 1
xunit unit_drain unit_gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
vneutral_gate neutral_gate 0 dc 0.25 ac 1
vneutral_diffusion neutral_diffusion 0 dc 0.57
xneutral1 neutral_diffusion neutral_gate neutral_diffusion 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81
xneutral2 neutral_diffusion neutral_gate neutral_diffusion 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28
xneutral3 neutral_diffusion neutral_gate neutral_diffusion 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81


.control
set num_threads=1
op
let gate_bias = v(vgb)
let drain_bias = v(xcore.dp)
set gate_bias = "$&gate_bias"
set drain_bias = "$&drain_bias"
alter vunit_gate dc = $gate_bias
alter vunit_drain dc = $drain_bias
alter vneutral_gate dc = $drain_bias
alter vneutral_diffusion dc = $gate_bias

ac lin 1 915meg 915meg
let omega = 2 * pi * 915e6
let coupler_f = @c.xcore.xcp.c1[capacitance]

* WITH LADDERS
let current_p = -i(vdrive_p)
let admittance = current_p / (v(ant_p) - v(ant_n))
let input_r_kohm = 1e-3 / real(admittance)
let input_c_ff = 1e15 * imag(admittance) / omega

* LADDERS REMOVED
let ladder = -i(vladder)
let coupler_current = j(omega) * coupler_f * (v(ant_p) - v(xcore.gp))
let gate_current = coupler_current - ladder * v(xcore.gp)
let side = (current_p - coupler_current) / v(ant_p) + 1 / ((v(ant_p) - v(xcore.gp)) / coupler_current + v(xcore.gp) / gate_current)
let core_alone = side / 2
let core_alone_r_kohm = 1e-3 / real(core_alone)
let core_alone_c_ff = 1e15 * imag(core_alone) / omega

* LADDER LOSS
let ladder_gate_diff_r_kohm = 2e-3 / real(ladder)
let ladder_side_g_us = 1e6 * real(ladder)
let ladder_at_antenna = admittance - core_alone
let ladder_antenna_diff_r_kohm = 1e-3 / real(ladder_at_antenna)

* NEUTRALISATION
let m1_cgd_ff = 11e15 * imag(i(vunit_gate)) / omega
let neutral_ff = 5e15 * imag(i(vneutral_diffusion)) / omega
let neutral_ratio = neutral_ff / m1_cgd_ff
let coupler_ff = 1e15 * coupler_f
print input_r_kohm input_c_ff core_alone_r_kohm core_alone_c_ff
print ladder_side_g_us ladder_gate_diff_r_kohm ladder_antenna_diff_r_kohm coupler_ff
print m1_cgd_ff neutral_ff neutral_ratio
.endc
.end
