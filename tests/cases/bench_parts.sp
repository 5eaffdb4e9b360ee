* bench parts alone: rectifier admittance and passive boost with ideal tuning
.param ideal_tuning = {1 / (pwr(2 * 3.141592653589793 * 915e6, 2) * 124e-9) - 120e-15}
.include ../../benches/bench_parts.spice

* RECTIFIER ADMITTANCE
itest probe_n probe_p dc 0 ac 1
xrectifier_alone probe_p probe_n bench_rectifier

* ANTENNA, RECTIFIER AND IDEAL TUNING
vemf emf ant_n dc 0 ac 1
rantenna emf antenna_loss 20
lantenna antenna_loss ant_p 124n
xrectifier ant_p ant_n bench_rectifier
ctuning ant_p ant_n {ideal_tuning}

.control
set num_threads=1
ac lin 1 915meg 915meg
let admittance = 1 / (v(probe_p) - v(probe_n))
let conductance = real(admittance)
let capacitance = imag(admittance) / (2 * pi * 915e6)
let boost = db(v(ant_p) - v(ant_n))
let resistance = 1 / conductance
echo "resistance_ohm = $&resistance"
echo "capacitance_f = $&capacitance"
echo "boost_db = $&boost"
.endc
.end
