gap kept at the second compare, with the search logic's own edges
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/rtl/tune_search.spice

* SUPPLIES
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd}

* CLOCK, 50 MHZ, 200 PS EDGES, THROUGH 50 OHM AND THE KIT CLOCK GATE
VCLK clocksource 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
RCLK clocksource clock 50
XGATE clock clock_enable 0 0 vddl vddl logic_clock sky130_fd_sc_hd__dlclkp_1
* reset_n falls after the start, since d_cosim sees no edge in a level held from time 0
VRESET resetsource 0 PWL(0 {vdd} 2n {vdd} 2.2n 0 25n 0 25.2n {vdd})
RRESET resetsource reset_n 50

* LOGIC
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ABRIDGEIN [logic_clock reset_n q_buffered] [d_clk d_reset_n d_q] to_logic
ALOGIC [d_clk d_reset_n d_q] [d_b4 d_b3 d_b2 d_b1 d_b0 d_en d_rst d_take d_compare d_swap d_done d_clock_enable] tune_search
ABRIDGEOUT [d_b4 d_b3 d_b2 d_b1 d_b0 d_en d_rst d_take d_compare d_swap d_done d_clock_enable]
+ [l_b4 l_b3 l_b2 l_b1 l_b0 l_en l_rst l_take l_compare l_swap l_done clock_enable] from_logic
CENABLE clock_enable 0 2f

* HOLD CAPACITORS AND THEIR WIRES, AS IN THE DETECTOR AND THE TOP LEVEL
* 10 Gohm sets each hold at the operating point and lets it float for 7.5 ms during the run.
* vdet below vbest is a code that beats the best, as the valley detector's level falls with the tone.
* case 1: vbest 0.30 V, vdet 10 mV below; case 2: 10 mV above
* case 3: vbest 0.45 V, vdet 10 mV below; case 4: 10 mV above
VBEST1 bestsource1 0 0.30
VDET1 detectsource1 0 0.29
VBEST2 bestsource2 0 0.30
VDET2 detectsource2 0 0.31
VBEST3 bestsource3 0 0.45
VDET3 detectsource3 0 0.44
VBEST4 bestsource4 0 0.45
VDET4 detectsource4 0 0.46
RBEST1 bestsource1 vbest1 10G
RDET1 detectsource1 vdet1 10G
RBEST2 bestsource2 vbest2 10G
RDET2 detectsource2 vdet2 10G
RBEST3 bestsource3 vbest3 10G
RDET3 detectsource3 vdet3 10G
RBEST4 bestsource4 vbest4 10G
RDET4 detectsource4 vdet4 10G
XCB1 vbest1 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
XCD1 vdet1 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
XCB2 vbest2 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
XCD2 vdet2 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
XCB3 vbest3 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
XCD3 vdet3 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
XCB4 vbest4 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
XCD4 vdet4 0 sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3
CWB1 vbest1 0 2.5f
CWD1 vdet1 0 2.5f
CWB2 vbest2 0 2.5f
CWD2 vdet2 0 2.5f
CWB3 vbest3 0 2.5f
CWD3 vdet3 0 2.5f
CWB4 vbest4 0 2.5f
CWD4 vdet4 0 2.5f

* COMPARATORS, EACH BEHIND ITS OWN KIT BUFFERS AS IN THE TOP LEVEL
* case 1 returns q to the logic
XBCLOCK1 l_compare 0 0 vddl vddl clk1 sky130_fd_sc_hd__buf_2
XBSWAP1 l_swap 0 0 vddl vddl swap1 sky130_fd_sc_hd__buf_2
XCOMPARATOR1 vbest1 vdet1 swap1 clk1 q1 vdda 0 strongarm
XBQ1 q1 0 0 vddl vddl q_buffered sky130_fd_sc_hd__buf_2
XBCLOCK2 l_compare 0 0 vddl vddl clk2 sky130_fd_sc_hd__buf_2
XBSWAP2 l_swap 0 0 vddl vddl swap2 sky130_fd_sc_hd__buf_2
XCOMPARATOR2 vbest2 vdet2 swap2 clk2 q2 vdda 0 strongarm
XBQ2 q2 0 0 vddl vddl q2_buffered sky130_fd_sc_hd__buf_2
XBCLOCK3 l_compare 0 0 vddl vddl clk3 sky130_fd_sc_hd__buf_2
XBSWAP3 l_swap 0 0 vddl vddl swap3 sky130_fd_sc_hd__buf_2
XCOMPARATOR3 vbest3 vdet3 swap3 clk3 q3 vdda 0 strongarm
XBQ3 q3 0 0 vddl vddl q3_buffered sky130_fd_sc_hd__buf_2
XBCLOCK4 l_compare 0 0 vddl vddl clk4 sky130_fd_sc_hd__buf_2
XBSWAP4 l_swap 0 0 vddl vddl swap4 sky130_fd_sc_hd__buf_2
XCOMPARATOR4 vbest4 vdet4 swap4 clk4 q4 vdda 0 strongarm
XBQ4 q4 0 0 vddl vddl q4_buffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk1) v(swap1) v(vdda)
+ v(vdet1) v(vbest1) v(vdet2) v(vbest2) v(vdet3) v(vbest3) v(vdet4) v(vbest4)
+ v(xcomparator1.gp) v(xcomparator1.gn) v(xcomparator2.gp) v(xcomparator2.gn)
+ v(xcomparator3.gp) v(xcomparator3.gn) v(xcomparator4.gp) v(xcomparator4.gn)
tran 20p 560n 0 20p
let half = v(vdda)[0] / 2

* EDGES OF THE FIRST CODE
* the compare clock stays low through the clear, so its first two rising edges are the two compares of code 0
meas tran first_compare when v(clk1)=$&half rise=1
meas tran second_compare when v(clk1)=$&half rise=2
meas tran swap_rise when v(swap1)=$&half rise=1
meas tran first_end when v(clk1)=$&half fall=1
let before = first_compare - 1n
let at_second = second_compare - 20p
let reset_before_swap_ns = (swap_rise - first_end) * 1e9
let swap_before_compare_ns = (second_compare - swap_rise) * 1e9
echo "reset_before_swap_ns = $&reset_before_swap_ns"
echo "swap_before_compare_ns = $&swap_before_compare_ns"

* GAP KEPT AT THE SECOND COMPARE
* hold: vdet - vbest at the second compare over the same before the first
* pair: gp - gn at the second compare over gn - gp before the first, the gap as the pair sees it
let worst = 1
let gap_hold = v(vdet1) - v(vbest1)
let gap_pair = v(xcomparator1.gp) - v(xcomparator1.gn)
meas tran hold_before1 find gap_hold at=$&before
meas tran hold_second1 find gap_hold at=$&at_second
meas tran pair_before1 find gap_pair at=$&before
meas tran pair_second1 find gap_pair at=$&at_second
let kept_hold1 = hold_second1 / hold_before1
let kept_pair1 = -pair_second1 / pair_before1
if kept_hold1 lt worst
  let worst = kept_hold1
end
if kept_pair1 lt worst
  let worst = kept_pair1
end
echo "kept_hold_case1 = $&kept_hold1"
echo "kept_pair_case1 = $&kept_pair1"
let gap_hold = v(vdet2) - v(vbest2)
let gap_pair = v(xcomparator2.gp) - v(xcomparator2.gn)
meas tran hold_before2 find gap_hold at=$&before
meas tran hold_second2 find gap_hold at=$&at_second
meas tran pair_before2 find gap_pair at=$&before
meas tran pair_second2 find gap_pair at=$&at_second
let kept_hold2 = hold_second2 / hold_before2
let kept_pair2 = -pair_second2 / pair_before2
if kept_hold2 lt worst
  let worst = kept_hold2
end
if kept_pair2 lt worst
  let worst = kept_pair2
end
echo "kept_hold_case2 = $&kept_hold2"
echo "kept_pair_case2 = $&kept_pair2"
let gap_hold = v(vdet3) - v(vbest3)
let gap_pair = v(xcomparator3.gp) - v(xcomparator3.gn)
meas tran hold_before3 find gap_hold at=$&before
meas tran hold_second3 find gap_hold at=$&at_second
meas tran pair_before3 find gap_pair at=$&before
meas tran pair_second3 find gap_pair at=$&at_second
let kept_hold3 = hold_second3 / hold_before3
let kept_pair3 = -pair_second3 / pair_before3
if kept_hold3 lt worst
  let worst = kept_hold3
end
if kept_pair3 lt worst
  let worst = kept_pair3
end
echo "kept_hold_case3 = $&kept_hold3"
echo "kept_pair_case3 = $&kept_pair3"
let gap_hold = v(vdet4) - v(vbest4)
let gap_pair = v(xcomparator4.gp) - v(xcomparator4.gn)
meas tran hold_before4 find gap_hold at=$&before
meas tran hold_second4 find gap_hold at=$&at_second
meas tran pair_before4 find gap_pair at=$&before
meas tran pair_second4 find gap_pair at=$&at_second
let kept_hold4 = hold_second4 / hold_before4
let kept_pair4 = -pair_second4 / pair_before4
if kept_hold4 lt worst
  let worst = kept_hold4
end
if kept_pair4 lt worst
  let worst = kept_pair4
end
echo "kept_hold_case4 = $&kept_hold4"
echo "kept_pair_case4 = $&kept_pair4"
echo "kept_fraction = $&worst"
.endc
.end
