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
+ 0 0 95n 0.0000 95.2n 0.2053 295n 0.2053 295.2n 0.2058 495n 0.2058 495.2n 0.2064
+ 695n 0.2064 695.2n 0.2071 895n 0.2071 895.2n 0.2079 1095n 0.2079 1095.2n 0.2088 1295n 0.2088 1295.2n 0.2100
+ 1495n 0.2100 1495.2n 0.2113 1695n 0.2113 1695.2n 0.2130 1895n 0.2130 1895.2n 0.2150 2095n 0.2150 2095.2n 0.2175
+ 2295n 0.2175 2295.2n 0.2207 2495n 0.2207 2495.2n 0.2247 2695n 0.2247 2695.2n 0.2300 2895n 0.2300 2895.2n 0.2369
+ 3095n 0.2369 3095.2n 0.2462 3295n 0.2462 3295.2n 0.2585 3495n 0.2585 3495.2n 0.2750 3695n 0.2750 3695.2n 0.2960
+ 3895n 0.2960 3895.2n 0.3200 4095n 0.3200 4095.2n 0.3412 4295n 0.3412 4295.2n 0.3500 4495n 0.3500 4495.2n 0.3412
+ 4695n 0.3412 4695.2n 0.3200 4895n 0.3200 4895.2n 0.2960 5095n 0.2960 5095.2n 0.2750 5295n 0.2750 5295.2n 0.2585
+ 5495n 0.2585 5495.2n 0.2462 5695n 0.2462 5695.2n 0.2369 5895n 0.2369 5895.2n 0.2300 6095n 0.2300 6095.2n 0.2247
+ 6295n 0.2247 6295.2n 0.2207
+ )
VBEST bestsource 0 PWL(
+ 0 0.1 295n 0.1000 295.2n 0.2053 495n 0.2053 495.2n 0.2058 695n 0.2058 695.2n 0.2064
+ 895n 0.2064 895.2n 0.2071 1095n 0.2071 1095.2n 0.2079 1295n 0.2079 1295.2n 0.2088 1495n 0.2088 1495.2n 0.2100
+ 1695n 0.2100 1695.2n 0.2113 1895n 0.2113 1895.2n 0.2130 2095n 0.2130 2095.2n 0.2150 2295n 0.2150 2295.2n 0.2175
+ 2495n 0.2175 2495.2n 0.2207 2695n 0.2207 2695.2n 0.2247 2895n 0.2247 2895.2n 0.2300 3095n 0.2300 3095.2n 0.2369
+ 3295n 0.2369 3295.2n 0.2462 3495n 0.2462 3495.2n 0.2585 3695n 0.2585 3695.2n 0.2750 3895n 0.2750 3895.2n 0.2960
+ 4095n 0.2960 4095.2n 0.3200 4295n 0.3200 4295.2n 0.3412 4495n 0.3412 4495.2n 0.3500 4695n 0.3500 4695.2n 0.3500
+ 4895n 0.3500 4895.2n 0.3500 5095n 0.3500 5095.2n 0.3500 5295n 0.3500 5295.2n 0.3500 5495n 0.3500 5495.2n 0.3500
+ 5695n 0.3500 5695.2n 0.3500 5895n 0.3500 5895.2n 0.3500 6095n 0.3500 6095.2n 0.3500 6295n 0.3500 6295.2n 0.3500
+ )
RDETECT detectsource vdet 10k
RBEST bestsource vbest 10k
CDETECT vdet 0 200f
CBEST vbest 0 200f
XCOMPARATOR vdet vbest swap compare q vdd 0 strongarm

.control
set num_threads=1
save v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(en) v(vdd) v(logic_clock)
tran 50p 6.6u
let half = v(vdd)[0] / 2
meas tran bit0 find v(b0) at=6.59u
meas tran bit1 find v(b1) at=6.59u
meas tran bit2 find v(b2) at=6.59u
meas tran bit3 find v(b3) at=6.59u
meas tran bit4 find v(b4) at=6.59u
meas tran done_level find v(done) at=6.59u
meas tran en_level find v(en) at=6.59u
let final_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half)
let done = done_level gt half
let en_final = en_level gt half
echo "final_code = $&final_code"
echo "expected_code = 21"
echo "done = $&done"
echo "en_after_done = $&en_final"
.endc
.end
