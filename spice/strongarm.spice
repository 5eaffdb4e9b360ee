.subckt strongarm inp inn clk q vdd vss

* CLOCK INVERTER
XMCLKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives tail and resets in 0.1 ns
XMCLKN clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pull-up to pull-down 2 to 1

* TAIL AND INPUT PAIR
XMT tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 as=2.32 ad=3.48 ps=18.32 pd=26.32 $ 24.5 uA/um at vsg 0.9, L 0.35 table; keeps tail near vdd
XM1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=12 as=8.7 ad=9.57 ps=69.16 pd=75.16 $ WL 30 um2, 2.1 mV sigma for the pair from 11.7 mV um; L 0.5 for vth 0.41 (0.44 at L 1, table), to decide at 0.5 V inputs at ss_cold
XM2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=12 as=8.7 ad=9.57 ps=69.16 pd=75.16 $ matches XM1

* LATCH
XM3 outp outn dp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gm/ID 13.3 at 0.6 uA/um, L 0.35 table
XM4 outn outp dn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM5 outp outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regular vt, engages later in the rise: 0.27 of a vth step reaches the input at ff_hot, 0.40 with lvt
XM6 outn outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* RESET WITH CLK LOW
* The tail is pulled to vss with the drains, so every compare starts from the same state and the pair sits in
* depletion between compares: each hold then sees 1.5 fF/um2 of gate instead of the 5 fF/um2 of a channel, and
* gets back in reset the charge that the compare drew from it.
XMRT tail clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties tail in 1 ns
XMR1 dp clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties dp in 1 ns
XMR2 dn clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR3 outp clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMR4 outn clkb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* OUTPUT INVERTERS
* isolate the latch nodes from the state of the SR latch, whose load would
* otherwise favour the previous decision
XMIP outpb outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 1.5 fF on each latch node
XMIN outpb outp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ trips low on the slower rise of the regular-vt latch
XMINP outnb outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMINN outnb outn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58

* NAND SR LATCH
* outnb low sets q, outpb low clears it, both high hold
XMS1 q outnb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives buf_2 input, 2 fF
XMS2 q qb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS3 q outnb setmid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, twice the unit width
XMS4 setmid qb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS5 qb outpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS6 qb q vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS7 qb outpb clearmid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS8 clearmid q vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRE LOADS (ESTIMATED, REMOVE WHEN DRAWN)
CWINP inp vss 1f
CWINN inn vss 1f
CWTAIL tail vss 2f
CWDP dp vss 1f
CWDN dn vss 1f
CWOUTP outp vss 1f
CWOUTN outn vss 1f
CWOUTPB outpb vss 1f
CWOUTNB outnb vss 1f
CWCLKB clkb vss 2f
CWQ q vss 2f
.ends strongarm
