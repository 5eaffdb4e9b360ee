search logic and comparator through d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/rtl/tune_search.spice

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK, 50 MHZ, 200 PS EDGES, THROUGH 50 OHM AND THE KIT CLOCK GATE
VCLK clocksource 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
RCLK clocksource clock 50
XGATE clock clock_enable 0 0 vdd vdd logic_clock sky130_fd_sc_hd__dlclkp_1
* reset_n falls after the start, since d_cosim sees no edge in a level held from time 0
VRESET resetsource 0 PWL(0 {vdd} 2n {vdd} 2.2n 0 25n 0 25.2n {vdd})
RRESET resetsource reset_n 1k

* LOGIC
* input vector [clk reset_n q], output vector [b4 b3 b2 b1 b0 en rst take compare swap done clock_enable]
* one threshold, because an unknown state between two would give the logic two rising edges per clock
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ABRIDGEIN [logic_clock reset_n q_buffered] [d_clk d_reset_n d_q] to_logic
ALOGIC [d_clk d_reset_n d_q] [d_b4 d_b3 d_b2 d_b1 d_b0 d_en d_rst d_take d_compare d_swap d_done d_clock_enable] tune_search
ABRIDGEOUT [d_b4 d_b3 d_b2 d_b1 d_b0 d_en d_rst d_take d_compare d_swap d_done d_clock_enable]
+ [l_b4 l_b3 l_b2 l_b1 l_b0 l_en l_rst l_take l_compare l_swap l_done l_clock_enable] from_logic

* KIT BUFFERS
XB4 l_b4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
XB3 l_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
XB2 l_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
XB1 l_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
XB0 l_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
XBEN l_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
XBRST l_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
XBTAKE l_take 0 0 vdd vdd take sky130_fd_sc_hd__buf_2
XBCOMPARE l_compare 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
XBSWAP l_swap 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
XBDONE l_done 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
XBENABLE l_clock_enable 0 0 vdd vdd clock_enable sky130_fd_sc_hd__buf_2
XBQ q 0 0 vdd vdd q_buffered sky130_fd_sc_hd__buf_2

* LOADS IN PLACE OF THE BANK SWITCHES AND THE DETECTOR
CB4 b4 0 10f
CB3 b3 0 10f
CB2 b2 0 10f
CB1 b1 0 10f
CB0 b0 0 10f
CEN en 0 5f
CRST rst 0 5f
CTAKE take 0 5f
CDONE done 0 2f

* COMPARATOR INPUTS
* vdet steps to each code's level during its rst, vbest to the largest earlier
* level, so the search must end on code 21
VDETECT detectsource 0 PWL(
+ 0 0 355n 0.0000 355.2n 0.2053 555n 0.2053 555.2n 0.2058 755n 0.2058 755.2n 0.2064
+ 955n 0.2064 955.2n 0.2071 1155n 0.2071 1155.2n 0.2079 1355n 0.2079 1355.2n 0.2088 1555n 0.2088 1555.2n 0.2100
+ 1755n 0.2100 1755.2n 0.2113 1955n 0.2113 1955.2n 0.2130 2155n 0.2130 2155.2n 0.2150 2355n 0.2150 2355.2n 0.2175
+ 2555n 0.2175 2555.2n 0.2207 2755n 0.2207 2755.2n 0.2247 2955n 0.2247 2955.2n 0.2300 3155n 0.2300 3155.2n 0.2369
+ 3355n 0.2369 3355.2n 0.2462 3555n 0.2462 3555.2n 0.2585 3755n 0.2585 3755.2n 0.2750 3955n 0.2750 3955.2n 0.2960
+ 4155n 0.2960 4155.2n 0.3200 4355n 0.3200 4355.2n 0.3412 4555n 0.3412 4555.2n 0.3500 4755n 0.3500 4755.2n 0.3412
+ 4955n 0.3412 4955.2n 0.3200 5155n 0.3200 5155.2n 0.2960 5355n 0.2960 5355.2n 0.2750 5555n 0.2750 5555.2n 0.2585
+ 5755n 0.2585 5755.2n 0.2462 5955n 0.2462 5955.2n 0.2369 6155n 0.2369 6155.2n 0.2300 6355n 0.2300 6355.2n 0.2247
+ 6555n 0.2247 6555.2n 0.2207
+ )
VBEST bestsource 0 PWL(
+ 0 0.1 555n 0.1000 555.2n 0.2053 755n 0.2053 755.2n 0.2058 955n 0.2058 955.2n 0.2064
+ 1155n 0.2064 1155.2n 0.2071 1355n 0.2071 1355.2n 0.2079 1555n 0.2079 1555.2n 0.2088 1755n 0.2088 1755.2n 0.2100
+ 1955n 0.2100 1955.2n 0.2113 2155n 0.2113 2155.2n 0.2130 2355n 0.2130 2355.2n 0.2150 2555n 0.2150 2555.2n 0.2175
+ 2755n 0.2175 2755.2n 0.2207 2955n 0.2207 2955.2n 0.2247 3155n 0.2247 3155.2n 0.2300 3355n 0.2300 3355.2n 0.2369
+ 3555n 0.2369 3555.2n 0.2462 3755n 0.2462 3755.2n 0.2585 3955n 0.2585 3955.2n 0.2750 4155n 0.2750 4155.2n 0.2960
+ 4355n 0.2960 4355.2n 0.3200 4555n 0.3200 4555.2n 0.3412 4755n 0.3412 4755.2n 0.3500 4955n 0.3500 4955.2n 0.3500
+ 5155n 0.3500 5155.2n 0.3500 5355n 0.3500 5355.2n 0.3500 5555n 0.3500 5555.2n 0.3500 5755n 0.3500 5755.2n 0.3500
+ 5955n 0.3500 5955.2n 0.3500 6155n 0.3500 6155.2n 0.3500 6355n 0.3500 6355.2n 0.3500 6555n 0.3500 6555.2n 0.3500
+ )
RDETECT detectsource vdet 10k
RBEST bestsource vbest 10k
CDETECT vdet 0 200f
CBEST vbest 0 200f
XCOMPARATOR vdet vbest swap compare q vdd 0 strongarm

.control
set num_threads=1
save v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(en) v(vdd) v(logic_clock)
tran 50p 6.9u
let half = v(vdd)[0] / 2
meas tran bit0 find v(b0) at=6.89u
meas tran bit1 find v(b1) at=6.89u
meas tran bit2 find v(b2) at=6.89u
meas tran bit3 find v(b3) at=6.89u
meas tran bit4 find v(b4) at=6.89u
meas tran done_level find v(done) at=6.89u
meas tran en_level find v(en) at=6.89u
let final_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half)
let done = done_level gt half
let en_final = en_level gt half
echo "final_code = $&final_code"
echo "expected_code = 21"
echo "done = $&done"
echo "en_after_done = $&en_final"
.endc
.end
