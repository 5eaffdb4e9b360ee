.subckt lna_bias iref vgb vcas vss

* REPLICA
* gate taken from the top of the cascode, so that the replica sits at the drain voltage of M1
xm1r replica drain vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ unit of M1, gm/ID 21.8 at 1.0 uA/um, L 0.15 table
xm2r drain iref replica vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of M2, source inside M1r's drain as in the core
xrgb drain vgb vss sky130_fd_pr__res_high_po W=0.35 L=1 $ 2 k, isolates the decoupling from the replica loop

* CASCODE BIAS
* The reference current lifts vcas above the replica's gate, so vcas follows the thresholds and not vdd.
* The core's cascodes sit 17 mV below the replica's, because their drains near vdd lower their threshold by
* DIBL; without the trim M1 ran 5 % above 11 x iref at ff_hot.
xrtrim iref tap vss sky130_fd_pr__res_high_po W=0.35 L=4 $ 4.2 k, DIBL trim
xrlift tap drain vss sky130_fd_pr__res_high_po W=0.35 L=84 $ M1 at Vds 0.29 V at ss_hot; reference pin 80 mV below vdd at ss_cold
xrcas tap vcas vss sky130_fd_pr__res_high_po W=0.35 L=1 $ 2 k, isolates the decoupling

* DECOUPLING
xcgb vgb vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF
.ends lna_bias
