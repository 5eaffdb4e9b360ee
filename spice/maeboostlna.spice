.subckt maeboostlna ant_p ant_n out_p out_n iref
+ code0 code1 code2 code3 code4 enable sample_a sample_b compare_clock q
+ clock clock_enable clock_gated vdd vss

* RECEIVE PATH
xcore antenna_p antenna_n out_p out_n vgb vcas vss lna_core
xbias iref vgb vcas vss lna_bias

* RESONANCE CONTROL
xbank antenna_p antenna_n bit0 bit1 bit2 bit3 bit4 vdd vss tune_bank
* detector bias follows the core's bias voltage
* the valley level falls as the tone grows, so q = 1 says that hold_b carries the stronger code
xdetector antenna_p antenna_n detector_enable detector_sample_a detector_sample_b vgb hold_a hold_b vdd vss peak_det
xcomparator hold_a hold_b comparator_clock decision vdd vss strongarm

* LOGIC BUFFERS
xbuffer_code0 code0 vss vss vdd vdd bit0 sky130_fd_sc_hd__buf_2
xbuffer_code1 code1 vss vss vdd vdd bit1 sky130_fd_sc_hd__buf_2
xbuffer_code2 code2 vss vss vdd vdd bit2 sky130_fd_sc_hd__buf_2
xbuffer_code3 code3 vss vss vdd vdd bit3 sky130_fd_sc_hd__buf_2
xbuffer_code4 code4 vss vss vdd vdd bit4 sky130_fd_sc_hd__buf_2
xbuffer_enable enable vss vss vdd vdd detector_enable sky130_fd_sc_hd__buf_2
xbuffer_sample_a sample_a vss vss vdd vdd detector_sample_a sky130_fd_sc_hd__buf_2
xbuffer_sample_b sample_b vss vss vdd vdd detector_sample_b sky130_fd_sc_hd__buf_2
xbuffer_clock compare_clock vss vss vdd vdd comparator_clock sky130_fd_sc_hd__buf_2
xbuffer_decision decision vss vss vdd vdd q sky130_fd_sc_hd__buf_2

* LOGIC CLOCK GATE
* stops the search logic's clock from done until the next reset
xclock_gate clock clock_enable vss vss vdd vdd clock_gated sky130_fd_sc_hd__dlclkp_1

* WIRE LOADS (ESTIMATED)
* antenna trunk budget of 1 ohm a side, pads to the blocks
r_trunk_p ant_p antenna_p 1
r_trunk_n ant_n antenna_n 1
c_trunk_p antenna_p vss 6f
c_trunk_n antenna_n vss 6f
c_vgb vgb vss 5f
c_vcas vcas vss 5f
c_hold_a hold_a vss 0.5f
c_hold_b hold_b vss 0.5f
.ends maeboostlna
