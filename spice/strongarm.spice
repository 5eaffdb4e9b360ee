.subckt strongarm inp inn swap clk q vdd vss

* CLOCK AND SWAP INVERTERS
XMCLKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives tail and resets in 0.1 ns
XMCLKN clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pull-up to pull-down 2 to 1
XMSWP swapb swap vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ crossbar gates only
XMSWN swapb swap vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ crossbar gates only

* INPUT CROSSBAR
* Small transmission gates, because every femtofarad on gp and gn is shared between the hold capacitors at
* each swap. The inputs sit at 0.15 to 0.5 V, where an NMOS alone barely conducts at ss_cold, so each
* input's two PMOS share an n-well tied to that input: without body effect they pass 0.5 V at ss_cold.
XMXN1 inp swapb gp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 as=0.2436 ad=0.2436 ps=2.42 pd=2.42 $ L 0.5 for its lower vth, 0.52 V, L 0.5 table
XMXP1 inp swap gp inp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 as=1.16 ad=2.32 ps=9.16 pd=18.32 $ 0.3 uA/um at vsg 0.5, ss_cold: gp recovers from each reset in 10 ns at 0.5 V inputs
XMXN2 inn swapb gn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
XMXP2 inn swap gn inn sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 as=1.16 ad=2.32 ps=9.16 pd=18.32
XMXN3 inn swap gp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
XMXP3 inn swapb gp inn sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 as=1.16 ad=2.32 ps=9.16 pd=18.32
XMXN4 inp swap gn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 as=0.2436 ad=0.2436 ps=2.42 pd=2.42
XMXP4 inp swapb gn inp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 as=1.16 ad=2.32 ps=9.16 pd=18.32

* TAIL AND INPUT PAIR
XMT tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 as=2.32 ad=3.48 ps=18.32 pd=26.32 $ 24.5 uA/um at vsg 0.9, L 0.35 table; keeps tail near vdd
XM1 dp gp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=12 as=8.7 ad=9.57 ps=69.16 pd=75.16 $ WL 30 um2, 2.1 mV sigma for the pair from 11.7 mV um; L 0.5 for vth 0.41 (0.44 at L 1, table), to decide at 0.5 V inputs at ss_cold
XM2 dn gn tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=12 as=8.7 ad=9.57 ps=69.16 pd=75.16 $ matches XM1

* LATCH
XM3 outp outn dp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gm/ID 13.3 at 0.6 uA/um, L 0.35 table
XM4 outn outp dn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM5 outp outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regular vt, engages later in the rise: offset 7.9 to 6.3 mV sigma at ff_hot
XM6 outn outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* RESET WITH CLK LOW
* The tail is pulled to vss with the drains, so the pair sits in depletion while swap moves its gates from one
* hold capacitor to the other: its gate capacitance is then 1.5 fF/um2 instead of the 5 fF/um2 of a channel.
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
CWGP gp vss 1f
CWGN gn vss 1f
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
