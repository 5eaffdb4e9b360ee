tune_bank capacitance and Q at 915 MHz over every code
* DIFFERENTIAL DRIVE AT 0 V COMMON MODE, AS THE RECTIFIER HOLDS IT
vsupply vdd 0 {vdd}
vp ant_p 0 dc 0 ac 0.5
vn ant_n 0 dc 0 ac 0.5 180
* bits through the output resistance of a kit buffer
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
vb4 d4 0 0
rb0 d0 b0 300
rb1 d1 b1 300
rb2 d2 b2 300
rb3 d3 b3 300
rb4 d4 b4 300
xbank ant_p ant_n b0 b1 b2 b3 b4 vdd 0 tune_bank

.control
set num_threads=1
op
setplot const
let supply = op1.v(vdd)
let omega = 2 * pi * 915e6
let qworst = 1e9
let codeworst = -1
let code = 0
while code < 32
  alter vb0 dc = (code % 2) * supply
  alter vb1 dc = (floor(code / 2) % 2) * supply
  alter vb2 dc = (floor(code / 4) % 2) * supply
  alter vb3 dc = (floor(code / 8) % 2) * supply
  alter vb4 dc = (floor(code / 16) % 2) * supply
  ac lin 1 915e6 915e6
  * both terminals' currents, since one alone misses the other side's capacitance to ground
  let admittance = (i(vn) - i(vp)) / 2
  let capacitance = imag(admittance) / omega * 1e15
  let quality = imag(admittance) / real(admittance)
  echo "cap_ff_$&code = $&capacitance"
  echo "q_$&code = $&quality"
  setplot const
  if ac1.quality < qworst
    let qworst = ac1.quality
    let codeworst = code
  end
  destroy ac1
  let code = code + 1
end
echo "q_worst = $&qworst"
echo "q_worst_code = $&codeworst"
.endc
.end
