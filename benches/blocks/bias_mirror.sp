bias_mirror: the bias block alone feeding one side of the core built from kit devices in the bench

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vside vdd vdd_side 0
iref vdd reference dc 4.1u
rref vdd reference 10meg
viref reference iref 0
xbias iref vgb vcas 0 lna_bias

* ONE SIDE OF THE CORE
* eleven input units and their cascodes, gates straight on the bias outputs, drain at the tank's dc level
xm1_1 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_2 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_3 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_4 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_5 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_6 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_7 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_8 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_9 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_10 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm1_11 drain vgb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
xm2_1 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_2 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_3 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_4 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_5 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_6 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_7 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_8 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_9 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_10 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0
xm2_11 vdd_side vcas drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0

.control
set num_threads=1
op
let error = 100 * (i(vside) / (11 * i(viref)) - 1)
let mirror_error_pct = abs(error)
let vgb_mv = 1000 * v(vgb)
let vcas_mv = 1000 * v(vcas)
* compliance left to a real reference source from vdd
let reference_headroom_mv = 1000 * (v(vdd) - v(reference))
print mirror_error_pct vgb_mv vcas_mv reference_headroom_mv
.endc
.end
