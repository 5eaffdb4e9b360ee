.subckt lna_core ant_p ant_n out_p out_n vgb vcas vss

* INPUT PAIR
* eleven replica units a side, repeated so that the mirror ratio is exact
* W 4 units put 7 fF less across the antenna than W 5 at the same noise figure (noise bench, schematic, ss_hot)
xm1p1 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p2 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p3 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p4 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p5 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p6 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p7 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p8 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p9 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p10 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1p11 dp gp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n1 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n2 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n3 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n4 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n5 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n6 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n7 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n8 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n9 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n10 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table
xm1n11 dn gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ gm/ID 21.8 at 1.0 uA/um, Cgg 0.60 fF/um, L 0.15 table

* CASCODES
* Draw each source inside its M1 unit's drain diffusion, since every femtofarad on the cascode node lets the
* cascode's noise through. The source junction is then part of M1's drain and is given as zero.
xm2p1 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p2 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p3 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p4 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p5 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p6 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p7 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p8 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p9 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p10 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2p11 out_p vcas dp vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n1 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n2 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n3 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n4 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n5 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n6 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n7 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n8 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n9 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n10 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table
xm2n11 out_n vcas dn vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2 nf=1 ad=0.29 pd=2.58 as=0 ps=0 $ unit of the replica cascode, gm/ID 20.6 at 2.2 uA/um, Cgg 0.78 fF/um, L 0.18 table

* NEUTRALISATION
* Gate on the cascode node and all diffusions on the opposite gate, so that no channel forms under the overlap.
* Each is three fingers sharing their inner diffusions, every diffusion at the rules' least length, because each
* um2 on a gate costs about 0.23 fF across the antenna in the extracted core. Each finger is an instance
* of its own: with nf the kit's model takes its bin from the whole width and extrapolates it to the finger's,
* which at 1.2 um gives a negative Pclm. Set from the extracted core: its wiring adds 0.81 to 0.92 fF from each
* gate to the opposite drain and 0.28 to 0.41 fF to its own, so three fingers of 1.28 um put the whole at 0.92
* to 0.97 of Cgd of M1 over the corners. Above Cgd the feedback turns positive.
xm3p1a gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p1b gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3p1c gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p2a gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p2b gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3p2c gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p3a gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p3b gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3p3c gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p4a gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p4b gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3p4c gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p5a gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3p5b gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3p5c gp dn gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n1a gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n1b gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3n1c gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n2a gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n2b gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3n2c gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n3a gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n3b gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3n3c gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n4a gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n4b gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3n4c gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n5a gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges
xm3n5b gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.1792 ps=0.28 $ inner finger, two overlap edges
xm3n5c gn dp gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.28 nf=1 ad=0.1792 pd=0.28 as=0.3392 ps=1.81 $ end finger, two overlap edges

* GATE COUPLERS
* capm2 between met4 and met5, bottom plate on the gate: a met4 plate has a third less area capacitance to the
* substrate than a met3 one, and behind the coupler it counts less than on the antenna
xcp ant_p gp sky130_fd_pr__cap_mim_m3_2 W=22.2 L=22.2 $ 1 pF
xcn ant_n gn sky130_fd_pr__cap_mim_m3_2 W=22.2 L=22.2 $ 1 pF

* LOAD TANK CAPACITORS
xctp out_p vss sky130_fd_pr__cap_mim_m3_1 W=18.28 L=18.28 $ 40 nH at 915 MHz at tt with the extracted drain and wires (4 % below it with W 19.13)
xctn out_n vss sky130_fd_pr__cap_mim_m3_1 W=18.28 L=18.28 $ 40 nH at 915 MHz at tt with the extracted drain and wires (4 % below it with W 19.13)

* GATE BIAS LADDERS
* 32 segments of 17.56 um a side, 590 k drawn
xrp1 gp lp1 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp2 lp1 lp2 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp3 lp2 lp3 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp4 lp3 lp4 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp5 lp4 lp5 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp6 lp5 lp6 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp7 lp6 lp7 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp8 lp7 lp8 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp9 lp8 lp9 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp10 lp9 lp10 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp11 lp10 lp11 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp12 lp11 lp12 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp13 lp12 lp13 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp14 lp13 lp14 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp15 lp14 lp15 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp16 lp15 lp16 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp17 lp16 lp17 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp18 lp17 lp18 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp19 lp18 lp19 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp20 lp19 lp20 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp21 lp20 lp21 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp22 lp21 lp22 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp23 lp22 lp23 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp24 lp23 lp24 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp25 lp24 lp25 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp26 lp25 lp26 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp27 lp26 lp27 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp28 lp27 lp28 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp29 lp28 lp29 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp30 lp29 lp30 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp31 lp30 lp31 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrp32 lp31 vgb vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn1 gn ln1 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn2 ln1 ln2 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn3 ln2 ln3 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn4 ln3 ln4 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn5 ln4 ln5 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn6 ln5 ln6 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn7 ln6 ln7 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn8 ln7 ln8 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn9 ln8 ln9 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn10 ln9 ln10 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn11 ln10 ln11 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn12 ln11 ln12 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn13 ln12 ln13 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn14 ln13 ln14 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn15 ln14 ln15 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn16 ln15 ln16 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn17 ln16 ln17 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn18 ln17 ln18 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn19 ln18 ln19 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn20 ln19 ln20 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn21 ln20 ln21 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn22 ln21 ln22 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn23 ln22 ln23 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn24 ln23 ln24 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn25 ln24 ln25 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn26 ln25 ln26 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn27 ln26 ln27 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn28 ln27 ln28 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn29 ln28 ln29 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn30 ln29 ln30 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn31 ln30 ln31 vss sky130_fd_pr__res_high_po W=0.35 L=17.56
xrn32 ln31 vgb vss sky130_fd_pr__res_high_po W=0.35 L=17.56

.ends lna_core
