core_tank: output tank resonance with the drain and wiring capacitance

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd reference dc 4.1u
rref vdd reference 10meg
xbias reference vgb vcas 0 lna_bias

* DIFFERENTIAL DRIVE AT THE ANTENNA PINS
vdrive_p ant_p 0 dc 0 ac 0.5
vdrive_n ant_n 0 dc 0 ac -0.5
xcore ant_p ant_n out_p out_n vgb vcas 0 lna_core

* BENCH LOADS
lload_p vdd loss_p 40n
rloss_p loss_p out_p 23
lload_n vdd loss_n 40n
rloss_n loss_n out_n 23
rnext out_p out_n 10k

.control
set num_threads=1
ac lin 401 850meg 980meg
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
let tank_resonance_mhz = real(frequency[best]) / 1e6
let tank_error_pct = 100 * (tank_resonance_mhz / 915 - 1)
let core_gm_ms = 1000 * gain[best] / 1
print tank_resonance_mhz tank_error_pct
.endc
.end
