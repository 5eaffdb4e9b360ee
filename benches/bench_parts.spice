* RECTIFIER
* 50 k and 120 fF differential, both terminals held at 0 V
.subckt bench_rectifier ant_p ant_n
r_p ant_p 0 25k
c_p ant_p 0 240f
r_n ant_n 0 25k
c_n ant_n 0 240f
.ends bench_rectifier

* LOAD INDUCTORS
* 40 nH, Q 10 at 915 MHz
.subckt bench_load out_p out_n vdd
l_p vdd loss_p 40n
r_p loss_p out_p 23
l_n vdd loss_n 40n
r_n loss_n out_n 23
.ends bench_load

* NEXT STAGE
* noiseless, because its noise belongs to its own figure
.subckt bench_next_stage out_p out_n
r_load out_p out_n 10k noisy=0
.ends bench_next_stage

* REFERENCE CURRENT
.subckt bench_reference iref vdd
i_reference vdd iref dc 4.1u
r_reference vdd iref 10meg
.ends bench_reference
