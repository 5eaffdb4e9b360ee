* ANTENNA
* noiseless, because ngspice's .noise reads an instance temp as an offset from 27 C; the noise bench adds
* the source's own noise at 290 K by hand
vemf emf ant_n dc 0 ac 1
rantenna emf antenna_loss {r_antenna} noisy=0
lantenna antenna_loss ant_p 124n
xrectifier ant_p ant_n bench_rectifier

* RECEIVER
xdut ant_p ant_n out_p out_n iref code0 code1 code2 code3 code4 enable sample_a sample_b compare_clock q
+ clock clock_enable clock_gated vdd 0 maeboostlna
xload out_p out_n vdd bench_load
xnext_stage out_p out_n bench_next_stage
xreference iref vdd bench_reference
vdd vdd 0 {vdd}

* LOGIC LEVELS, RECEIVE MODE
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
venable enable 0 0
vsample_a sample_a 0 0
vsample_b sample_b 0 0
vcompare_clock compare_clock 0 0
vclock_enable clock_enable 0 0
