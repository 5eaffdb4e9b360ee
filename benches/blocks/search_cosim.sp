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
* input vector [clk reset_n q], output vector [b4 b3 b2 b1 b0 en sample_a sample_b compare done clock_enable]
* one threshold, because an unknown state between two would give the logic two rising edges per clock
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ABRIDGEIN [logic_clock reset_n q_buffered] [d_clk d_reset_n d_q] to_logic
ALOGIC [d_clk d_reset_n d_q] [d_b4 d_b3 d_b2 d_b1 d_b0 d_en d_sample_a d_sample_b d_compare d_done d_clock_enable]
+ tune_search
ABRIDGEOUT [d_b4 d_b3 d_b2 d_b1 d_b0 d_en d_sample_a d_sample_b d_compare d_done d_clock_enable]
+ [l_b4 l_b3 l_b2 l_b1 l_b0 l_en l_sample_a l_sample_b l_compare l_done l_clock_enable] from_logic

* KIT BUFFERS
XB4 l_b4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
XB3 l_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
XB2 l_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
XB1 l_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
XB0 l_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
XBEN l_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
XBSAMPLEA l_sample_a 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2
XBSAMPLEB l_sample_b 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
XBCOMPARE l_compare 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
XBDONE l_done 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
XBENABLE l_clock_enable 0 0 vdd vdd clock_enable sky130_fd_sc_hd__buf_2
XBQ q 0 0 vdd vdd q_buffered sky130_fd_sc_hd__buf_2

* LOADS IN PLACE OF THE BANK SWITCHES AND THE DETECTOR'S ENABLE
CB4 b4 0 10f
CB3 b3 0 10f
CB2 b2 0 10f
CB1 b1 0 10f
CB0 b0 0 10f
CEN en 0 5f
CDONE done 0 2f

* IDEAL VALLEY LEVEL OF THE DRIVEN CODE
* 0.42 V less a 120 mV resonance at code 21, 3 codes wide: code 21 is 12 mV stronger than codes 20 and 22,
* beyond the comparator's offset, so the search must end on code 21
BCODE code 0 V = u(v(b0) - {0.5 * vdd}) + 2 * u(v(b1) - {0.5 * vdd}) + 4 * u(v(b2) - {0.5 * vdd})
+ + 8 * u(v(b3) - {0.5 * vdd}) + 16 * u(v(b4) - {0.5 * vdd})
BVALLEY valley 0 V = 0.42 - 0.12 / (1 + ((v(code) - 21) / 3) * ((v(code) - 21) / 3))

* IDEAL SAMPLE SWITCHES ONTO THE DETECTOR'S HOLDS
* 5.3 k and 0.75 pF as in peak_det, 4 ns against the 60 ns sample window
.model sample_switch sw vt={0.5 * vdd} vh=0.05 ron=10 roff=1e12
SA valley switch_a sample_a 0 sample_switch
SB valley switch_b sample_b 0 sample_switch
RSA switch_a hold_a 5.3k
RSB switch_b hold_b 5.3k
CHOLDA hold_a 0 0.75p
CHOLDB hold_b 0 0.75p

* COMPARATOR
* q = 1 when hold_b is the lower valley, the stronger code
XCOMPARATOR hold_a hold_b compare q vdd 0 strongarm

.control
set num_threads=1
save v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(en) v(vdd) v(logic_clock) v(hold_a) v(hold_b) v(sample_a) v(sample_b)
* clear from 30 ns, code 31 decided at 4.19 us
tran 50p 4.4u
let half = v(vdd)[0] / 2
meas tran bit0 find v(b0) at=4.39u
meas tran bit1 find v(b1) at=4.39u
meas tran bit2 find v(b2) at=4.39u
meas tran bit3 find v(b3) at=4.39u
meas tran bit4 find v(b4) at=4.39u
meas tran done_level find v(done) at=4.39u
meas tran en_level find v(en) at=4.39u
let final_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half)
let done = done_level gt half
let en_final = en_level gt half
echo "final_code = $&final_code"
echo "expected_code = 21"
echo "done = $&done"
echo "en_after_done = $&en_final"
.endc
.end
