.subckt lna_bias iref vgb vcas vdd vss

* REPLICA
* gate taken from the top of the cascode, so that the replica sits at the drain voltage of M1
xm1r replica iref vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 $ unit of M1, gm/ID 22 at 0.8 uA/um, L 0.15 table
xm2r iref vcas replica vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 $ unit of M2
xrgb iref vgb vss sky130_fd_pr__res_high_po W=0.35 L=1 $ 2 k, isolates the decoupling from the replica loop

* CASCODE BIAS
xrcas vdd vcas vss sky130_fd_pr__res_high_po W=0.35 L=340 $ 1 uA at tt
xmcas vcas vcas vss vss sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.12 pd=1.42 as=0.12 ps=1.42 $ Vgs 0.22 V above M2 at every corner near 1 uA

* DECOUPLING
xcgb vgb vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2 pF
.ends lna_bias
