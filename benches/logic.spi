* The search logic on the bench clock and reset, with its output buffers

* clock and reset, 100 ps edges through 50 Ohm
vclk_src clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 50
vrst_src rst_src 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
rrst rst_src rst_n 50

* tracking request, held low unless a bench alters vtrack_src
vtrack_src track_src 0 pwl(0 0)
rtrack track_src track 50

* search logic compiled by Verilator, sign read at half the supply
abridge_in [clk rst_n sign track] [clk_d rst_n_d sign_d track_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asearch [clk_d rst_n_d sign_d track_d] [code5_d code4_d code3_d code2_d code1_d code0_d half_d quarter_d cal_done_d] search
.model search d_cosim simulation="$ROOT/build/rtl/kasor_search_cosim.so" delay=10p
abridge_out [code5_d code4_d code3_d code2_d code1_d code0_d half_d quarter_d cal_done_d]
+ [code5_l code4_l code3_l code2_l code1_l code0_l half_l quarter_l cal_done_l] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* the logic's output buffers, on the digital supply
xbuf_code5 code5_l vss vss vdd_dig vdd_dig code5 sky130_fd_sc_hd__buf_1
xbuf_code4 code4_l vss vss vdd_dig vdd_dig code4 sky130_fd_sc_hd__buf_1
xbuf_code3 code3_l vss vss vdd_dig vdd_dig code3 sky130_fd_sc_hd__buf_1
xbuf_code2 code2_l vss vss vdd_dig vdd_dig code2 sky130_fd_sc_hd__buf_1
xbuf_code1 code1_l vss vss vdd_dig vdd_dig code1 sky130_fd_sc_hd__buf_1
xbuf_code0 code0_l vss vss vdd_dig vdd_dig code0 sky130_fd_sc_hd__buf_1
xbuf_half half_l vss vss vdd_dig vdd_dig half sky130_fd_sc_hd__buf_1
xbuf_quarter quarter_l vss vss vdd_dig vdd_dig quarter sky130_fd_sc_hd__buf_1
xbuf_cal_done cal_done_l vss vss vdd_dig vdd_dig cal_done sky130_fd_sc_hd__buf_1

