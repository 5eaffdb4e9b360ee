tune_bank capacitance and Q against differential swing, from a transient
* 100 ohm source per side, ground referenced as the rectifier holds the terminals
vsupply vdd 0 {vdd}
vsp sp 0 dc 0 sin(0 0.05 915e6 0 0 0)
vsn sn 0 dc 0 sin(0 0.05 915e6 0 0 180)
rsp sp ant_p 100
rsn sn ant_n 100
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
let period = 1 / 915e6
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let index = 0
while index < 3
  let code = codes[index]
  alter vb0 dc = (code % 2) * supply
  alter vb1 dc = (floor(code / 2) % 2) * supply
  alter vb2 dc = (floor(code / 4) % 2) * supply
  alter vb3 dc = (floor(code / 8) % 2) * supply
  alter vb4 dc = (floor(code / 16) % 2) * supply
  let step = 1
  while step <= 8
    let amplitude = step * 0.05
    alter vsp sin = [ 0 $&amplitude 915e6 0 0 0 ]
    alter vsn sin = [ 0 $&amplitude 915e6 0 0 180 ]
    * settle 200 periods, then read the fundamental over the last 20
    tran 5p 240n 0 5p
    linearize
    let start = length(time) - floor(20 * period / 5p)
    let finish = length(time) - 1
    let t = time[start,finish]
    let vdiff = v(ant_p)[start,finish] - v(ant_n)[start,finish]
    let idiff = (v(sp)[start,finish] - v(ant_p)[start,finish]) / 100
    let vc = mean(vdiff * cos(omega * t))
    let vs = mean(vdiff * sin(omega * t))
    let ic = mean(idiff * cos(omega * t))
    let is = mean(idiff * sin(omega * t))
    * phasors as 2 (c - j s)
    let vmag2 = vc * vc + vs * vs
    let conductance = (ic * vc + is * vs) / vmag2
    let susceptance = (ic * vs - is * vc) / vmag2
    let swing = 2 * sqrt(vmag2)
    let cap_ff = susceptance / omega * 1e15
    let quality = susceptance / conductance
    let island = mean(v(xbank.p4)[start,finish])
    echo "swing_{$&code}_$&step = $&swing"
    echo "cap_ff_{$&code}_$&step = $&cap_ff"
    echo "q_{$&code}_$&step = $&quality"
    echo "island4_{$&code}_$&step = $&island"
    setplot const
    destroy all
    let step = step + 1
  end
  let index = index + 1
end
.endc
.end
