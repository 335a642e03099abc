* Bias start-up from a supply ramp, with every block of the channel loading its reference
.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param ramp_us=1
.csparam ramp_us={ramp_us}
.csparam vsupply={vdd}
.csparam supply={vdd}

* one supply from 0 V for the whole chip, so the start-up circuit has to act
vsup vsrc 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsrc vdd 1
vrgc_src vdd_rgc vdd 0
vgain_src vdd_gain vdd 0
vlim_src vdd_lim vdd 0
vaux_src vdd_aux vdd 0
vdig_src vdd_dig vdd 0
vgnd_src vss 0 0

* the channel in the dark, its code at the reset value of the logic
idark pd_junction 0 dc 0
.include $ROOT/benches/front.spi
.include $ROOT/benches/codes.spi

.control
save @m.xdut.xbias.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbias.xmo3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmo4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbias.xmo5.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.xbias.vcasp) v(xdut.xbias.vn) v(xdut.ib_rgc) i(vsup)
let code_apply = 32
.include $ROOT/benches/apply_code.ctl
alter vhalf_src = $&supply
alter vquarter_src = $&supply
let tstop = (ramp_us + 3) * 1e-6
let tmax = 2e-9 * (1 + ramp_us / 10)
tran $&tmax $&tstop 0 $&tmax

* the supply passes 1.71 V at a known time on a linear ramp from 0 V
let t_start = ramp_us * 1e-6
if vsupply > 1.71
  let t_start = ramp_us * 1e-6 * 1.71 / vsupply
end

* currents at the end
let n = length(time) - 1
* the bias block's output currents into the references of the blocks
let i_rgc = abs(@m.xdut.xbias.xmo1.msky130_fd_pr__pfet_01v8_lvt[id])
let i_gain = abs(@m.xdut.xbias.xmo2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_dac = abs(@m.xdut.xbias.xmo3.msky130_fd_pr__pfet_01v8_lvt[id])
let i_lim = abs(@m.xdut.xbias.xmo4.msky130_fd_pr__pfet_01v8_lvt[id])
let i_buf = abs(@m.xdut.xbias.xmo5.msky130_fd_pr__pfet_01v8_lvt[id])
let iref_ua = i_rgc[n] * 1e6
let ib_gain_ua = i_gain[n] * 1e6
let ib_dac_ua = i_dac[n] * 1e6
let ib_lim_ua = i_lim[n] * 1e6
let ib_buf_ua = i_buf[n] * 1e6
let isup = -i(vsup)
let idd_ua = isup[n] * 1e6
let vgs_start = v(xdut.xbias.vcasp) - v(xdut.xbias.vn)
let start_vgs = vgs_start[n]
let vib = v(xdut.ib_rgc)
let vib_rgc = vib[n]
echo "iref_ua = $&iref_ua"
echo "ib_gain_ua = $&ib_gain_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_lim_ua = $&ib_lim_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "idd_ua = $&idd_ua"
echo "start_vgs = $&start_vgs"
echo "vib_rgc = $&vib_rgc"

* Settling is the last crossing of a 2% band about each final value. Every
* output starts at zero, so a crossing must exist. A failed meas keeps the
* value it had, so each starts negative and a missing crossing prints no figure.
let dev_rgc = abs(i_rgc / i_rgc[n] - 1)
let dev_gain = abs(i_gain / i_gain[n] - 1)
let dev_dac = abs(i_dac / i_dac[n] - 1)
let dev_lim = abs(i_lim / i_lim[n] - 1)
let dev_buf = abs(i_buf / i_buf[n] - 1)
let ts_rgc = -1
let ts_gain = -1
let ts_dac = -1
let ts_lim = -1
let ts_buf = -1
meas tran ts_rgc when dev_rgc=0.02 cross=last
meas tran ts_gain when dev_gain=0.02 cross=last
meas tran ts_dac when dev_dac=0.02 cross=last
meas tran ts_lim when dev_lim=0.02 cross=last
meas tran ts_buf when dev_buf=0.02 cross=last
let ts_first = min(min(min(ts_rgc, ts_gain), min(ts_dac, ts_lim)), ts_buf)
let ts_last = max(max(max(ts_rgc, ts_gain), max(ts_dac, ts_lim)), ts_buf)
if ts_first < 0
  echo "error: an output never crossed its 2% band, settle_us not measured"
else
  let settle_us = (ts_last - t_start) * 1e6

  * settled before the supply reached 1.71 V counts as zero
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
.endc
.end
