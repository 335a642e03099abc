* Kasor receiver channel

* Wire loads between blocks are estimates: 10 fF plus 0.2 fF per um of planned route.
* The leaf cells come from the xschem schematics under cells/.

.subckt kasor in detect sign cal_done code5 code4 code3 code2 code1 code0 half quarter
+ trim4 trim3 trim2 trim1 trim0
+ vdd_rgc vdd_gain vdd_lim vdd_aux vss vss_pd

* input stage
xrgc in out_main out_dummy ib_rgc vdd_rgc rgc_well vss vss_pd rgc_pair

* The p-well of the RGCs' input devices on vss_pd against their deep n-well on rgc_well, which the
* cell's RW feeds from vdd_rgc. Magic extracts it as a flat 182 fF (120 aF/um2 over the well's
* 1437.5 um2), while the kit's junction model gives 382 fF at 1.8 V and tt, scaled by the kit's
* process factor for this junction at the other corners (295 to 468 fF with the corners' bias and
* temperature). The capacitor carries the rest. It is linear because the kit's diode model here
* stopped transients with a time step too small, and reverse biased by the whole supply the junction
* moves little with the signal.
cwell vss_pd rgc_well {382f * sw_func_pw_dnw_cj - 182f}

* transimpedance and offset correction
xgain out_main out_dummy gain_p gain_n ib_gain vdd_gain vss gain_stage
* the DAC's hysteresis cell follows detect
xdac code5 code4 code3 code2 code1 code0 half quarter detect trim4 trim3 trim2 trim1 trim0
+ out_main out_dummy ib_dac vdd_aux vss offset_dac

* limiter and output
* hold carries the fast hysteresis from the buffer back to the limiter's first stage
xlim gain_p gain_n lim_p lim_n ib_lim hold vdd_lim vss limiter
xbuf lim_p lim_n ib_buf cal_done sign detect hold vdd_aux vss output_buffer

* bias
xbias ib_rgc ib_gain ib_dac ib_lim ib_buf vdd_aux vss bias

* Each analog supply rings against the package's 1 nH at its 10 pF with a Q of about 100, and
* the aggressor's harmonics near 1.5 GHz fall on that peak, so each gets a damper of its own.
xdamp_rgc vdd_rgc vss supply_damper
xdamp_gain vdd_gain vss supply_damper
xdamp_lim vdd_lim vss supply_damper
xdamp_aux vdd_aux vss supply_damper

* wire loads: RGC to gain stage and DAC, 50 um
cw_out_main out_main vss 20f
cw_out_dummy out_dummy vss 20f

* gain stage to limiter, 30 um
cw_gain_p gain_p vss 16f
cw_gain_n gain_n vss 16f

* limiter to buffer, 30 um, and hold back
cw_lim_p lim_p vss 16f
cw_lim_n lim_n vss 16f
cw_hold hold vss 16f

* bias lines, 150 um each
cw_ib_rgc ib_rgc vss 40f
cw_ib_gain ib_gain vss 40f
cw_ib_dac ib_dac vss 40f
cw_ib_lim ib_lim vss 40f
cw_ib_buf ib_buf vss 40f

* logic lines from the search, 100 um
cw_code5 code5 vss 30f
cw_code4 code4 vss 30f
cw_code3 code3 vss 30f
cw_code2 code2 vss 30f
cw_code1 code1 vss 30f
cw_code0 code0 vss 30f
cw_half half vss 30f
cw_quarter quarter vss 30f
cw_cal_done cal_done vss 30f

* outputs to the pads and the logic, 50 um
cw_detect detect vss 20f
cw_sign sign vss 20f
.ends kasor
