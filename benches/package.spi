* Kasor's supplies and ground in the package, and the digital aggressor beside it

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
