* Kasor with steady supplies and its code set from the bench, for searches and sweeps

* supplies, with an AC tone for the supply rejection runs
vrgc_src vdd_rgc 0 dc {vdd} ac {supply_tone}
vgain_src vdd_gain 0 dc {vdd} ac {supply_tone}
vlim_src vdd_lim 0 dc {vdd} ac {supply_tone}
vaux_src vdd_aux 0 dc {vdd} ac {supply_tone}
vdig_src vdd_dig 0 dc {vdd}
vgnd_src vss 0 dc 0 ac {ground_tone}

* photodiode in the dark, with its bond wire; idark is the light's current
idark pd_junction 0 dc 0 ac {input_tone}
cpd pd_junction 0 500f
rpd pd_junction pd_series 50
lbond pd_series bond_mid 4.3n
rbond bond_mid in 1.35

* bond pad of in: its plate over a shield on vss_pd, and the off clamps of its ESD to the rails
cpad in vss_pd 43f
xesd_n in vss vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xesd_p in vdd_rgc vdd_rgc vdd_rgc sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
lbond_pd vss_pd bond_pd_mid 4.3n
rbond_pd bond_pd_mid 0 1.35

xdut in detect sign cal_done code5 code4 code3 code2 code1 code0 half quarter
+ vdd_rgc vdd_gain vdd_lim vdd_aux vss vss_pd kasor
csign sign vss 10f
xtdc detect vss vss vdd_dig vdd_dig tdc_in sky130_fd_sc_hd__buf_2
ctdc detect vss 20f
ctdc_out tdc_in vss 5f

* code, half and cal_done through the logic's buffers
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
