* Bias start-up from a supply ramp
.param ramp_us=1
.csparam ramp_us={ramp_us}
.csparam vsupply={vdd}

* supply from 0 V, so the start-up circuit has to act
vsup vsrc 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vsrc vdd 1
x1 ib_rgc ib_gain ib_dac ib_lim ib_buf vdd 0 bias

* ib inputs of the blocks, each a diode-connected NMOS sized as in its block
vmr ib_rgc lr 0
vmg ib_gain lg 0
vmd ib_dac ld 0
vml ib_lim ll 0
vmb ib_buf lb 0
xlr lr lr 0 0 sky130_fd_pr__nfet_01v8 w=3.15 l=3 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xlg lg lg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=41.28 ps=41.28
xll ll ll 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlb lb lb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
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
let i_rgc = i(vmr)
let i_gain = i(vmg)
let i_dac = i(vmd)
let i_lim = i(vml)
let i_buf = i(vmb)
let iref_ua = i_rgc[n] * 1e6
let ib_gain_ua = i_gain[n] * 1e6
let ib_dac_ua = i_dac[n] * 1e6
let ib_lim_ua = i_lim[n] * 1e6
let ib_buf_ua = i_buf[n] * 1e6
let isup = -i(vsup)
let idd_ua = isup[n] * 1e6
let core_ua = idd_ua - iref_ua - ib_gain_ua - ib_dac_ua - ib_lim_ua - ib_buf_ua
let vgs_start = v(x1.vp) - v(x1.vn)
let start_vgs = vgs_start[n]
let vib = v(ib_rgc)
let vib_rgc = vib[n]
echo "iref_ua = $&iref_ua"
echo "ib_gain_ua = $&ib_gain_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_lim_ua = $&ib_lim_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "idd_ua = $&idd_ua"
echo "core_ua = $&core_ua"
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
