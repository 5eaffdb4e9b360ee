comparator offset over fixed mismatch seeds
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param MC_MM_SWITCH=1

* SUPPLIES
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd}

* CLOCK, ONE RISING EDGE AT 10 NS, 200 PS EDGES, THROUGH 50 OHM AND A KIT BUFFER
VCLK clksource 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
RCLK clksource clkin 50
XBCLK clkin 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

* INPUTS AT THE COMMON MODE
.param common_mode=0.3
VINP inpsource 0 {common_mode}
VINN innsource 0 {common_mode}
RINP inpsource inp 1k
RINN innsource inn 1k
CINP inp 0 200f
CINN inn 0 200f
XDUT inp inn clk q vdda 0 strongarm
XBQ q 0 0 vddl vddl qout sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(q) v(vdda)
let common = @vinp[dc]
* 80 seeds, since 20 move by half their sigma with any change to the netlist's draws
let seeds = 80
let steps = 13
let clipped = 0
let offsets = vector(seeds)
let seed = 0
while seed < seeds
  let seedvalue = seed + 1
  setseed $&seedvalue
  mc_source
  let low = -40m
  let high = 40m
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let positive = common + middle / 2
    let negative = common - middle / 2
    alter vinp dc = $&positive
    alter vinn dc = $&negative
    tran 10p 16n
    let half = v(vdda)[0] / 2
    meas tran qend find v(q) at=15n
    if qend gt half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offsets[seed] = (low + high) / 2
  if abs(offsets[seed]) gt 39.9m
    let clipped = clipped + 1
  end
  let offset_mv = offsets[seed] * 1000
  echo "seed $&seedvalue offset $&offset_mv mV"
  let seed = seed + 1
end
let mean = mean(offsets)
let deviation = offsets - mean
let sigma = sqrt(mean(deviation * deviation) * seeds / (seeds - 1))
let offset_mean_mv = mean * 1000
let offset_sigma_mv = sigma * 1000
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_clipped = $&clipped"
.endc
.end
