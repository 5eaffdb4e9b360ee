* power: receive-mode supply power, detector and comparator off, logic clock gated
.param r_antenna=20
.include benches/bench_parts.spice
.include spice/maeboostlna.spice
.include benches/receive_chain.spice

* LOGIC CLOCK
* 50 MHz through 50 ohm with 200 ps edges; the clock gate holds it off
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
rclock clock_source clock 50

.control
set num_threads=1
let supply = @vdd[dc]
alter vcode4 dc = $&supply
save vdd#branch
tran 1n 2u 0 1n
meas tran supply_current avg i(vdd) from=1u to=2u
let power = -supply_current * supply * 1e6
echo "rx_power_uw = $&power"
.endc
.end
