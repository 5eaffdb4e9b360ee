.subckt tune_bank ant_p ant_n b0 b1 b2 b3 b4 vdd vss
* Top plates (capm, first terminal) on the antenna, bottom plates on the islands: 1.0 fF less at code 0 than the
* other way round, and the same Q at code 31 once the islands' counted resistance is put in (82.4, bank_sweep,
* ss_hot, extracted); the 1.0 fF pays for the islands' wider bars

* BIT 0
XCP0 ant_p p0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85 $ unit 8 fF: (W + 0.15)(L + 0.15) = 4 um2 at the kit's nominal 2 fF/um2, 0.15 um growth
XCN0 ant_n n0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XS0 p0 b0 n0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.3 nf=1 ad=1.247 pd=9.18 as=1.247 ps=9.18 $ 4.3 um per LSB: 0.41 fF more at code 0 than 4.2; Q at code 31 91.3 against 88.9, 85.1 against 83.1 with the islands' counted resistance (bank_sweep, ss_hot, extracted)
XUp0 tp0 b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp0 p0 p0 tp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp0 p0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn0 tn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn0 n0 n0 tn0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* BIT 1
XCP1 ant_p p1 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=1.85 $ 8 um2, 2 units
XCN1 ant_n n1 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=1.85
XS1 p1 b1 n1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8.6 nf=2 ad=1.247 pd=9.18 as=2.494 ps=18.36 $ 4.3 um per LSB
XUp1 tp1 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp1 p1 p1 tp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp1 p1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn1 tn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn1 n1 n1 tn1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* BIT 2
XCP2 ant_p p2 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 $ 16 um2, 4 units
XCN2 ant_n n2 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XS2 p2 b2 n2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=17.2 nf=4 ad=2.494 pd=18.36 as=3.741 ps=27.54 $ 4.3 um per LSB
XUp2 tp2 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp2 p2 p2 tp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp2 p2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn2 tn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn2 n2 n2 tn2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* BIT 3
XCP3 ant_p p3 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=7.85 $ 32 um2, 8 units
XCN3 ant_n n3 sky130_fd_pr__cap_mim_m3_1 W=3.85 L=7.85
XS3 p3 b3 n3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=34.4 nf=8 ad=4.988 pd=36.72 as=6.235 ps=45.9 $ 4.3 um per LSB
XUp3 tp3 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp3 p3 p3 tp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp3 p3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn3 tn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn3 n3 n3 tn3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

* BIT 4
XCP4 ant_p p4 sky130_fd_pr__cap_mim_m3_1 W=7.85 L=7.85 $ 64 um2, 16 units; one plate a side, so that the island is short
XCN4 ant_n n4 sky130_fd_pr__cap_mim_m3_1 W=7.85 L=7.85
XS4 p4 b4 n4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=68.8 nf=16 ad=9.976 pd=73.44 as=11.223 ps=82.62 $ 4.3 um per LSB
XUp4 tp4 b4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDp4 p4 p4 tp4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGp4 p4 b4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground
XUn4 tn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ pull-up enable
XDn4 n4 n4 tn4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ diode, fades to high resistance near vdd
XGn4 n4 b4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ on-bit island to ground

.ends tune_bank
