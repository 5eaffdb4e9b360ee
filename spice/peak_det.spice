.subckt peak_det ant_p ant_n en sample_a sample_b vbn hold_a hold_b vdd vss

* BIAS
* The reference is a series stack of four copies of the core's input unit at vgb, so its current follows the
* core's bias over corners (a narrow copy alone moved 2.6 to 11 uA, tt to ff_hot).
XREF1 mirror vbn stack1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 $ unit of the core's M1, 1.0 uA/um at vgb, L 0.15 table
XREF2 stack1 vbn stack2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XREF3 stack2 vbn stack3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XREF4 stack3 vbn reference vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XREFE reference en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 pd=2.42 as=0.2436 ps=2.42 $ enable
XMD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.5 nf=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 $ 0.8 uA/um, vsg about 0.66, L 1 table
XMOFF mirror en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ sources off while disabled
XMV valley mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.5 nf=1 ad=2.175 pd=15.58 as=2.175 ps=15.58 $ 15 x the reference, 6 uA pull-up

* GATE COUPLERS AND RESET
* The gates are returned to vss early in the first clear and then hold that DC level for the whole search,
* whatever DC level the harvester keeps on the antenna. The reset pairs are stacked so that they stay off when the
* tone takes a gate below vss.
XCGP gate_p ant_p sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 0.1 pF, capm on the gate
XCGN gate_n ant_n sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ matches XCGP
XRP1 gate_p reset reset_p vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1 $ weak, so the tone still reaches the gate in the reset
XRP2 reset_p reset vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XRN1 gate_n reset reset_n vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XRN2 reset_n reset vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1

* FIRST CLEAR
* clear = sample_a and sample_b
XCLP1 clear_b sample_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XCLP2 clear_b sample_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XCLN1 clear_b sample_a clear_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XCLN2 clear_mid sample_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XCLIP clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XCLIN clear clear_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1

* GATE RESET
* reset = clear and not clear_late: release the gates 43 ns (ff_hot) to 132 ns (ss_cold) into the 320 ns clear,
* so that both holds take code 0's level after the release step (gates -5 to +18 mV from vss). reset falls slowly,
* since a fast edge cuts the tone's current through the pair at a random phase (5 to 9 mV between the two gates).
XCLDP clear_late_b clear vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XCLDN clear_late_b clear vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1 $ starved
XCLD clear_late_b vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 0.1 pF
XRSP1 reset_b clear vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XRSP2 reset_b clear_late_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XRSN1 reset_b clear reset_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XRSN2 reset_mid clear_late_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XRSIP reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1
XRSIN reset reset_b vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.0609 pd=1 as=0.0609 ps=1 $ slow release
XCRS reset vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 50 fF

* VALLEY FOLLOWERS
* Each follower's n-well is tied to the shared source, and the node falls as the valleys deepen.
XVP vss gate_p valley valley sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 $ 0.75 uA/um at rest, vsg 0.42, Cgg 1.2 fF/um, L 0.35 table
XVN vss gate_n valley valley sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 $ matches XVP
XCV valley vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, carries the follower pulses, 16 mV ripple at 6 uA

* CAPTURE
* hold_a samples the valley node while sample_a is high and hold_b while sample_b is high, through identical
* switches, resistors and capacitors. Each code is sampled in turn into the hold that does not carry the best,
* and neither hold is driven during a compare, so both see the same switch charge and the same comparator
* kickback; a driven hold would absorb the kickback that the other keeps.
* The series resistors set R x C_hold to 3.5 ns or more at every corner, so that each sample averages the
* ripple at twice the carrier over many periods.
XSA valley sample_a switch_a vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 pd=9.16 as=2.32 ps=18.32 $ L 0.5 for its lower vth (0.52 against 0.61 at L 0.15, table), since it must conduct at 0.45 V at ss_cold
XRA switch_a hold_a vss sky130_fd_pr__res_high_po W=0.35 L=5 $ 5.3 k
XSB valley sample_b switch_b vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 pd=9.16 as=2.32 ps=18.32 $ matches XSA
XRB switch_b hold_b vss sky130_fd_pr__res_high_po W=0.35 L=5 $ matches XRA

* HOLD CAPACITORS
XCA hold_a vss sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3 $ 0.75 pF, 14 times the comparator's input
XCB hold_b vss sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3 $ matches XCA

* WIRE LOADS (ESTIMATED, REMOVE WHEN DRAWN)
CWVALLEY valley vss 1f
CWSA switch_a vss 1f
CWSB switch_b vss 1f
CWGP gate_p vss 1f
CWGN gate_n vss 1f
* coupler bottom plates, met3 7.2 um square: 0.64 fF area and 1.18 fF fringe from the kit's values, times 1.16
* as the core's 1 pF coupler extracts against the same count
CWAP ant_p vss 2.1f
CWAN ant_n vss 2.1f
CWHA hold_a vss 2f
CWHB hold_b vss 2f
.ends peak_det
