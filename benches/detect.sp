* Kasor detect bench: power-up, search, 600 ns of dark, ten 10 uA pulses, aggressor running

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_start=0
.param ramp=200n
* The reset is released 0.15 ns after a rising clock edge, so the synchroniser first sees it a
* whole cycle later: the phase that makes calibration take longest.
.param reset_release=995.2n
.param pulse_first=2.55u
.param pulse_period=40n
.param pulse_count=10
.param aggressor_switch=1.95u
.param aggressor_cycles=195
.param noise_rms=400n
.csparam pulse_first={pulse_first}
.csparam pulse_period={pulse_period}
.csparam pulse_count={pulse_count}
.csparam reset_release={reset_release}
.csparam supply={vdd}

.include $ROOT/benches/channel.spi

.control
save v(xdut.lim_p) v(xdut.lim_n)
save v(detect) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(quarter)
save i(vrgc_src) i(vgain_src) i(vlim_src) i(vaux_src)
save @m.xdut.xlim.xmb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xmco.msky130_fd_pr__pfet_01v8_lvt[id]
.include $ROOT/benches/transient.ctl
tran 50p 2.97u 0 100p

* the comparator's input in the dark, 10 LSB under its trip, with the aggressor and the noise on it
let comparator = v(xdut.lim_p) - v(xdut.lim_n)
meas tran comparator_mean avg comparator from=2.05u to=2.5u
meas tran comparator_rms rms comparator from=2.05u to=2.5u
let comparator_ac_mv = 1000 * sqrt(comparator_rms * comparator_rms - comparator_mean * comparator_mean)
echo "dark_comparator_rms_mv = $&comparator_ac_mv"

* idle currents in the dark after calibration, before the first pulse
meas tran i_rgc avg i(vrgc_src) from=2.05u to=2.5u
meas tran i_gain avg i(vgain_src) from=2.05u to=2.5u
meas tran i_lim avg i(vlim_src) from=2.05u to=2.5u
meas tran i_aux avg i(vaux_src) from=2.05u to=2.5u
let idd_rgc_ma = -1000 * i_rgc
let idd_gain_ma = -1000 * i_gain
let idd_limiter_ma = -1000 * i_lim
let idd_aux_ma = -1000 * i_aux
let idd_ma = idd_rgc_ma + idd_gain_ma + idd_limiter_ma + idd_aux_ma
echo "idd_rgc_ma = $&idd_rgc_ma"
echo "idd_gain_ma = $&idd_gain_ma"
echo "idd_limiter_ma = $&idd_limiter_ma"
echo "idd_aux_ma = $&idd_aux_ma"
echo "idd_ma = $&idd_ma"

* references at reset release against their settled values: the bias (the limiter's copy)
* and the DAC's unit (its copy into the sink diodes)
let reference = @m.xdut.xlim.xmb.msky130_fd_pr__nfet_01v8[id]
meas tran bias_release find reference at=$&reset_release
meas tran bias_settled avg reference from=2.05u to=2.5u
let reference = @m.xdut.xdac.xmco.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran dac_release find reference at=$&reset_release
meas tran dac_settled avg reference from=2.05u to=2.5u
let first = 100 * abs(bias_release / bias_settled - 1)
let second = 100 * abs(dac_release / dac_settled - 1)
.include $ROOT/benches/worse.ctl
echo "bias_error_pct = $&first"
echo "dac_error_pct = $&second"
echo "iref_error_pct = $&worse"

* searched code, with the threshold step, held after cal_done
meas tran bit5 find v(code5) at=2.5u
meas tran bit4 find v(code4) at=2.5u
meas tran bit3 find v(code3) at=2.5u
meas tran bit2 find v(code2) at=2.5u
meas tran bit1 find v(code1) at=2.5u
meas tran bit0 find v(code0) at=2.5u
let level = supply / 2
let code = 32 * (bit5 gt level) + 16 * (bit4 gt level) + 8 * (bit3 gt level) + 4 * (bit2 gt level) + 2 * (bit1 gt level) + (bit0 gt level)
echo "code = $&code"
meas tran half_level find v(half) at=2.5u
let half = half_level gt level
echo "half = $&half"

* edges are counted by the post script
echo "pulse_first $&pulse_first" > pulses.txt
echo "pulse_period $&pulse_period" >> pulses.txt
echo "pulse_count $&pulse_count" >> pulses.txt
echo "reset_release $&reset_release" >> pulses.txt
echo "supply $&supply" >> pulses.txt
wrdata detect.txt v(detect) v(cal_done)
.endc

.end
