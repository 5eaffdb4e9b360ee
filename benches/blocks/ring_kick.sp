ring_kick: ringing after a current kick into the resonator at R_A 10 ohm, as the stability bench, for crossings
.param r_antenna=10
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/maeboostlna.spice
.include $ROOT/benches/receive_chain.spice
vclock clock 0 0

* KICK
* 10 fC into the resonator through 1 M, mid code
ikick ant_n ant_p pulse(0 50u 1n 100p 100p 100p 1)
rkick ant_p ant_n 1meg

.control
set num_threads=1
let supply = @vdd[dc]
alter vcode4 dc = $&supply
save v(ant_p) v(ant_n) v(out_p) v(out_n)
tran 5p 206n 0 5p
let antenna = v(ant_p) - v(ant_n)
let output = v(out_p) - v(out_n)
meas tran antenna_early pp antenna from=50n to=55n
meas tran antenna_late pp antenna from=200n to=205n
meas tran output_early pp output from=50n to=55n
meas tran output_late pp output from=200n to=205n
let antenna_growth = 20 * log10(antenna_late / antenna_early)
let output_growth = 20 * log10(output_late / output_early)
let ring_growth = max(antenna_growth, output_growth)
echo "antenna_growth_db = $&antenna_growth"
echo "output_growth_db = $&output_growth"
echo "ring_growth_db = $&ring_growth"
.endc
.end
