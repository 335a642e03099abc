* Kasor in its package, with the search logic and the aggressor

* supply network: each supply and the on-chip ground through 1 nH and 0.1 Ohm, 10 pF on chip
vrgc_src rgc_bench 0 pwl(0 {supply_start} {ramp} {vdd})
rrgc rgc_bench rgc_lead 0.1
lrgc rgc_lead vdd_rgc 1n
crgc vdd_rgc vss 10p

vgain_src gain_bench 0 pwl(0 {supply_start} {ramp} {vdd})
rgain gain_bench gain_lead 0.1
lgain gain_lead vdd_gain 1n
cgain vdd_gain vss 10p

vlim_src lim_bench 0 pwl(0 {supply_start} {ramp} {vdd})
rlim lim_bench lim_lead 0.1
llim lim_lead vdd_lim 1n
clim vdd_lim vss 10p

vaux_src aux_bench 0 pwl(0 {supply_start} {ramp} {vdd})
raux aux_bench aux_lead 0.1
laux aux_lead vdd_aux 1n
caux vdd_aux vss 10p

vdig_src dig_bench 0 pwl(0 {supply_start} {ramp} {vdd})
rdig dig_bench dig_lead 0.1
ldig dig_lead vdd_dig 1n
cdig vdd_dig vss 10p

lgnd vss gnd_lead 1n
rgnd gnd_lead 0 0.1

* photodiode, with seeded input noise of 400 nA rms in 1 ns steps
ipd pd_junction 0 pulse(0 10u {pulse_first} 0.5n 0.5n 3.5n {pulse_period} {pulse_count})
inoise pd_junction 0 dc 0 trrandom(2 1n 0 400n 0)
cpd pd_junction 0 500f
rpd pd_junction pd_series 50
lbond pd_series bond_mid 4.3n
rbond bond_mid in 1.35

* bond pad of in: its plate over a shield on vss_pd, and the off clamps of its ESD to the rails
cpad in vss_pd 43f
xesd_n in vss vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xesd_p in vdd_rgc vdd_rgc vdd_rgc sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* vss_pd is bonded beside the photodiode's anode
lbond_pd vss_pd bond_pd_mid 4.3n
rbond_pd bond_pd_mid 0 1.35

xdut in detect sign cal_done code5 code4 code3 code2 code1 code0 half quarter
+ vdd_rgc vdd_gain vdd_lim vdd_aux vss vss_pd kasor

* TDC input
xtdc detect vss vss vdd_dig vdd_dig tdc_in sky130_fd_sc_hd__buf_2
ctdc detect vss 20f
ctdc_out tdc_in vss 5f

* clock and reset, 100 ps edges through 50 Ohm
vclk_src clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk 50
vrst_src rst_src 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
rrst rst_src rst_n 50

* search logic in Icarus, sign read at half the supply
abridge_in [clk rst_n sign] [clk_d rst_n_d sign_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asearch [clk_d rst_n_d sign_d] [code5_d code4_d code3_d code2_d code1_d code0_d half_d quarter_d cal_done_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kasor_search.vvp"] delay=10p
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

* aggressor: the TDC and readout logic, 16 inverters with 50 fF each on their own supply.
* It runs on the bench clock through the search, then at 102.5 MHz so that the ten
* pulses meet ten phases of it a tenth of a period apart.
vagg_search agg_a 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n {aggressor_cycles})
vagg_detect agg_src agg_a pulse(0 {vdd} {aggressor_switch} 0.1n 0.1n 4.778n 9.7561n)
ragg agg_src agg_clk 50
xagg0 agg_clk vss vss vdd_dig vdd_dig agg_out0 sky130_fd_sc_hd__inv_4
xagg1 agg_clk vss vss vdd_dig vdd_dig agg_out1 sky130_fd_sc_hd__inv_4
xagg2 agg_clk vss vss vdd_dig vdd_dig agg_out2 sky130_fd_sc_hd__inv_4
xagg3 agg_clk vss vss vdd_dig vdd_dig agg_out3 sky130_fd_sc_hd__inv_4
xagg4 agg_clk vss vss vdd_dig vdd_dig agg_out4 sky130_fd_sc_hd__inv_4
xagg5 agg_clk vss vss vdd_dig vdd_dig agg_out5 sky130_fd_sc_hd__inv_4
xagg6 agg_clk vss vss vdd_dig vdd_dig agg_out6 sky130_fd_sc_hd__inv_4
xagg7 agg_clk vss vss vdd_dig vdd_dig agg_out7 sky130_fd_sc_hd__inv_4
xagg8 agg_clk vss vss vdd_dig vdd_dig agg_out8 sky130_fd_sc_hd__inv_4
xagg9 agg_clk vss vss vdd_dig vdd_dig agg_out9 sky130_fd_sc_hd__inv_4
xagg10 agg_clk vss vss vdd_dig vdd_dig agg_out10 sky130_fd_sc_hd__inv_4
xagg11 agg_clk vss vss vdd_dig vdd_dig agg_out11 sky130_fd_sc_hd__inv_4
xagg12 agg_clk vss vss vdd_dig vdd_dig agg_out12 sky130_fd_sc_hd__inv_4
xagg13 agg_clk vss vss vdd_dig vdd_dig agg_out13 sky130_fd_sc_hd__inv_4
xagg14 agg_clk vss vss vdd_dig vdd_dig agg_out14 sky130_fd_sc_hd__inv_4
xagg15 agg_clk vss vss vdd_dig vdd_dig agg_out15 sky130_fd_sc_hd__inv_4
cagg0 agg_out0 vss 50f
cagg1 agg_out1 vss 50f
cagg2 agg_out2 vss 50f
cagg3 agg_out3 vss 50f
cagg4 agg_out4 vss 50f
cagg5 agg_out5 vss 50f
cagg6 agg_out6 vss 50f
cagg7 agg_out7 vss 50f
cagg8 agg_out8 vss 50f
cagg9 agg_out9 vss 50f
cagg10 agg_out10 vss 50f
cagg11 agg_out11 vss 50f
cagg12 agg_out12 vss 50f
cagg13 agg_out13 vss 50f
cagg14 agg_out14 vss 50f
cagg15 agg_out15 vss 50f
