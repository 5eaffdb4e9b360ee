core_chain: antenna EMF to core gates and differential output, with noise figure

* ANTENNA
* Keep the antenna resistor noiseless and add its 290 K noise by hand, because
* ngspice takes a resistor's temp parameter as an offset from 27 C in .noise.
vemf emf ant_n dc 0 ac 1
rantenna emf antenna_loss 20 noisy=0
lantenna antenna_loss ant_p 124n

* RECTIFIER
rrect_p ant_p 0 25k
crect_p ant_p 0 240f
rrect_n ant_n 0 25k
crect_n ant_n 0 240f

* BANK, DETECTOR AND WIRING STAND-IN
xresonator ant_p ant_n sky130_fd_pr__cap_mim_m3_1 W={stand_in} L={stand_in}
.param stand_in=6.33

* SUPPLY, REFERENCE AND BLOCKS
vdd vdd 0 {vdd}
vcore vdd vdd_core 0
iref vdd reference dc 4.1u
rref vdd reference 10meg
xbias reference vgb vcas 0 lna_bias
xcore ant_p ant_n out_p out_n vgb vcas 0 lna_core

* BENCH LOADS
lload_p vdd_core loss_p 40n
rloss_p loss_p out_p 23
lload_n vdd_core loss_n 40n
rloss_n loss_n out_n 23
rnext out_p out_n 10k noisy=0

.control
set num_threads=1
op
let core_current_ua = 1e6 * i(vcore)
print core_current_ua

* RESONANCE
ac lin 521 850meg 980meg
let gain = mag(v(out_p) - v(out_n))
let count = length(gain)
let index = 0
let best = 0
while index < count
  if gain[index] > gain[best]
    let best = index
  end
  let index = index + 1
end
let resonance_mhz = real(frequency[best]) / 1e6
let gain_db = db(gain[best])
let boost_db = db(mag(v(xcore.gp) - v(xcore.gn))[best])
let gain_915_db = db(gain[260])
let boost_915_db = db(mag(v(xcore.gp) - v(xcore.gn))[260])
set resonance = "$&resonance_mhz"
print resonance_mhz gain_db boost_db gain_915_db boost_915_db

* NOISE AT THE RESONANCE
noise v(out_p, out_n) vemf lin 1 {$resonance}meg {$resonance}meg
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 20))
print nf_db
.endc
.end
