.subckt tune_bank ant_p ant_n b0 b1 b2 b3 b4 vdd vss

* BIT 0
XCP0_0 ant_p p0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 $ unit 8 fF, 1.85 um square
XCN0_0 n0 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XS0 p0 b0 n0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.2 nf=1 ad=1.218 pd=8.98 as=1.218 ps=8.98 $ 4.2 um per LSB, Q 90 at code 31, ss_hot
XUp0 tp0 b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp0 p0 p0 tp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp0 p0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn0 tn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn0 n0 n0 tn0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* BIT 1
XCP1_0 ant_p p1 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 $ unit 8 fF, 1.85 um square
XCP1_1 ant_p p1 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN1_0 n1 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN1_1 n1 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XS1 p1 b1 n1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8.4 nf=2 ad=1.218 pd=8.98 as=2.436 ps=17.96 $ 4.2 um per LSB, Q 90 at code 31, ss_hot
XUp1 tp1 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp1 p1 p1 tp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp1 p1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn1 tn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn1 n1 n1 tn1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* BIT 2
XCP2_0 ant_p p2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 $ unit 8 fF, 1.85 um square
XCP2_1 ant_p p2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP2_2 ant_p p2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP2_3 ant_p p2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN2_0 n2 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN2_1 n2 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN2_2 n2 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN2_3 n2 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XS2 p2 b2 n2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16.8 nf=4 ad=2.436 pd=17.96 as=3.654 ps=26.94 $ 4.2 um per LSB, Q 90 at code 31, ss_hot
XUp2 tp2 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp2 p2 p2 tp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp2 p2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn2 tn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn2 n2 n2 tn2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* BIT 3
XCP3_0 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 $ unit 8 fF, 1.85 um square
XCP3_1 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP3_2 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP3_3 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP3_4 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP3_5 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP3_6 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP3_7 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN3_0 n3 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN3_1 n3 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN3_2 n3 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN3_3 n3 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN3_4 n3 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN3_5 n3 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN3_6 n3 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN3_7 n3 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XS3 p3 b3 n3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=33.6 nf=8 ad=4.872 pd=35.92 as=6.09 ps=44.9 $ 4.2 um per LSB, Q 90 at code 31, ss_hot
XUp3 tp3 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp3 p3 p3 tp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp3 p3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn3 tn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn3 n3 n3 tn3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* BIT 4
XCP4_0 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 $ unit 8 fF, 1.85 um square
XCP4_1 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_2 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_3 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_4 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_5 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_6 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_7 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_8 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_9 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_10 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_11 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_12 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_13 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_14 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCP4_15 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_0 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_1 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_2 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_3 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_4 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_5 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_6 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_7 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_8 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_9 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_10 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_11 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_12 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_13 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_14 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCN4_15 n4 ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XS4 p4 b4 n4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=67.2 nf=16 ad=9.744 pd=71.84 as=10.96 ps=80.82 $ 4.2 um per LSB, Q 90 at code 31, ss_hot
XUp4 tp4 b4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp4 p4 p4 tp4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp4 p4 b4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn4 tn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn4 n4 n4 tn4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn4 n4 b4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* CENTRING
XCC0 ant_p ant_n sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 $ best code near 15 at tt with 160 fF outside the bank

* WIRE LOADS (ESTIMATED, REMOVE WHEN DRAWN)
CWp0 p0 vss 0.5f
CWn0 n0 vss 0.5f
CWp1 p1 vss 0.7f
CWn1 n1 vss 0.7f
CWp2 p2 vss 1.1f
CWn2 n2 vss 1.1f
CWp3 p3 vss 1.9f
CWn3 n3 vss 1.9f
CWp4 p4 vss 3.5f
CWn4 n4 vss 3.5f
.ends tune_bank
