* Code, half, quarter and cal_done set from the bench, through the logic's buffers

vcode5_src code5_l 0 dc 0
vcode4_src code4_l 0 dc 0
vcode3_src code3_l 0 dc 0
vcode2_src code2_l 0 dc 0
vcode1_src code1_l 0 dc 0
vcode0_src code0_l 0 dc 0
vhalf_src half_l 0 dc 0
vquarter_src quarter_l 0 dc 0
vcal_done_src cal_done_l 0 dc 0
xbuf_code5 code5_l vss vss vdd_dig vdd_dig code5 sky130_fd_sc_hd__buf_1
xbuf_code4 code4_l vss vss vdd_dig vdd_dig code4 sky130_fd_sc_hd__buf_1
xbuf_code3 code3_l vss vss vdd_dig vdd_dig code3 sky130_fd_sc_hd__buf_1
xbuf_code2 code2_l vss vss vdd_dig vdd_dig code2 sky130_fd_sc_hd__buf_1
xbuf_code1 code1_l vss vss vdd_dig vdd_dig code1 sky130_fd_sc_hd__buf_1
xbuf_code0 code0_l vss vss vdd_dig vdd_dig code0 sky130_fd_sc_hd__buf_1
xbuf_half half_l vss vss vdd_dig vdd_dig half sky130_fd_sc_hd__buf_1
xbuf_quarter quarter_l vss vss vdd_dig vdd_dig quarter sky130_fd_sc_hd__buf_1
xbuf_cal_done cal_done_l vss vss vdd_dig vdd_dig cal_done sky130_fd_sc_hd__buf_1
