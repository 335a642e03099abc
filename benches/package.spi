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
vagg_detect agg_b agg_a pulse(0 {vdd} {aggressor_switch} 0.1n 0.1n 4.778n 9.7561n)
* bursts of the bench clock that a bench can write into this source, none by default
vagg_bursts agg_src agg_b pwl(0 0)
ragg agg_src agg_clk 50

* The 16 inverters share their input, so they are written as the 64 devices of each polarity of
* sky130_fd_sc_hd__inv_4 (4 of each per cell) on one output with the 16 loads. The deck then
* holds 2 devices in place of 128, which takes a quarter off every run with the aggressor.
xagg_n agg_out agg_clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=64
xagg_p agg_out agg_clk vdd_dig vdd_dig sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=64
cagg agg_out vss 800f
