Kasor offset_dac block bench

vsup vdd 0 dc {vdd} pwl(0 {vdd})
vdac vdd_dac 0 dc {vdd} pwl(0 {vdd})

* ib_dac from the bias block itself. An ideal PTAT source over a res_high_po would hide the bias's
* own spread, which is steeper than 1/R over the resistor corners and flatter than PTAT in temperature.
xbias ib_rgc ib_gain ib_bias ib_lim ib_buf vdd 0 bias
vib ib_bias ib dc 0

* the bias's other outputs, held near the diode level of their loads
vib_rgc ib_rgc 0 dc 0.6
vib_gain ib_gain 0 dc 0.6
vib_lim ib_lim 0 dc 0.6
vib_buf ib_buf 0 dc 0.6

* code pins, CMOS levels with 100 ps edges through a buffer-like source resistance
vc5 c5 0 dc 0 pwl(0 0)
vc4 c4 0 dc 0 pwl(0 0)
vc3 c3 0 dc 0 pwl(0 0)
vc2 c2 0 dc 0 pwl(0 0)
vc1 c1 0 dc 0 pwl(0 0)
vc0 c0 0 dc 0 pwl(0 0)
vch ch 0 dc 0 pwl(0 0)
vcq cq 0 dc 0 pwl(0 0)
vcy cy 0 dc 0 pwl(0 0)
rc5 c5 code5 500
rc4 c4 code4 500
rc3 c3 code3 500
rc2 c2 code2 500
rc1 c1 code1 500
rc0 c0 code0 500
rch ch half 500
rcq cq quarter 500
rcy cy hyst 500

* trim pins, static, at the middle code (trim4 alone)
.param trim_middle = 16
vt4 tr4 0 dc {vdd * (floor(trim_middle / 16) - 2 * floor(trim_middle / 32))}
vt3 tr3 0 dc {vdd * (floor(trim_middle / 8) - 2 * floor(trim_middle / 16))}
vt2 tr2 0 dc {vdd * (floor(trim_middle / 4) - 2 * floor(trim_middle / 8))}
vt1 tr1 0 dc {vdd * (floor(trim_middle / 2) - 2 * floor(trim_middle / 4))}
vt0 tr0 0 dc {vdd * (trim_middle - 2 * floor(trim_middle / 2))}
rt4 tr4 trim4 500
rt3 tr3 trim3 500
rt2 tr2 trim2 500
rt1 tr1 trim1 500
rt0 tr0 trim0 500

* outputs held at the gain-stage input level by ammeters, or loaded as the gain-stage inputs
vop outp loadp dc 0
von outn loadn dc 0
vhold hold 0 dc 1.2
rholdp loadp hold 1m
rholdn loadn hold 1m
xrdp vdd loadp 0 sky130_fd_pr__res_high_po w=2 l=12.3
xrdn vdd loadn 0 sky130_fd_pr__res_high_po w=2 l=12.3
isp loadp 0 dc 0.27m
isn loadn 0 dc 0.27m
clp loadp 0 60f
cln loadn 0 60f

x1 code5 code4 code3 code2 code1 code0 half quarter hyst trim4 trim3 trim2 trim1 trim0 outp outn ib vdd_dac 0
+ offset_dac

* 0.5 uA kick sunk from the R2 node at 300 ns, to show how the reference loop recovers
ikick x1.x 0 dc 0 pulse(0 0.5u 300n 1n 1n 150n 1u)

.control
save all
op
let vhigh = v(vdd)
let vout = v(outp)
let vx = v(x1.x)
let ve = v(x1.e)
let vpg = v(x1.pg)
let vng = v(x1.ng)
let vib = v(ib)
let vhelp = v(x1.h)
echo "vout_v = $&vout"
echo "vx_v = $&vx"
echo "vbe_v = $&ve"
echo "vpg_v = $&vpg"
echo "vng_v = $&vng"
echo "vib_v = $&vib"
echo "vhelper_v = $&vhelp"
set vh = $&vhigh

* current against the light at every code, half off
setplot const
let bitv = vector(6)
let icorr = vector(64)
let isum = vector(64)
let code = 0
while code < 64
  let rest = code
  let k = 5
  while k >= 0
    let bitv[k] = floor(rest / 2^k)
    let rest = rest - bitv[k] * 2^k
    let k = k - 1
  end
  alter vc0 dc = bitv[0] * $vh
  alter vc1 dc = bitv[1] * $vh
  alter vc2 dc = bitv[2] * $vh
  alter vc3 dc = bitv[3] * $vh
  alter vc4 dc = bitv[4] * $vh
  alter vc5 dc = bitv[5] * $vh
  op
  let icorr[code] = i(vop) - i(von)
  let isum[code] = -i(vop) - i(von)
  let code = code + 1
end

* half cell at code 63
alter vch dc = $vh
op
let ihalf = i(vop) - i(von)
set ihalf = $&ihalf
alter vch dc = 0

* quarter and hysteresis cells, each alone, at code 37 (the stepped code of a zero offset), and
* the supply current there in the dark with every small cell off
alter vc0 dc = $vh
alter vc1 dc = 0
alter vc2 dc = $vh
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = $vh
op
let ibase = i(vop) - i(von)
let idd = -i(vdac)
let iib = i(vib)
set ibase = $&ibase
set idd = $&idd
set iib = $&iib
alter vcq dc = $vh
op
let iquarter = i(vop) - i(von)
set iquarter = $&iquarter
alter vcq dc = 0
alter vcy dc = $vh
op
let ihyst = i(vop) - i(von)
set ihyst = $&ihyst
alter vcy dc = 0
setplot const
let half_ua = (icorr[63] - $ihalf) * 1e6
let idd_ua = $idd * 1e6
let ib_ua = $iib * 1e6

* transfer figures
let lsb = (icorr[63] - icorr[0]) / 63
let lsb_ua = lsb * 1e6
let icode0_ua = icorr[0] * 1e6
let icode63_ua = icorr[63] * 1e6
let dnl_max_lsb = 0
let null_code = -1
let code = 1
while code < 64
  let dnl = abs((icorr[code] - icorr[code - 1]) / lsb - 1)
  if dnl > dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  if icorr[code - 1] < 0
    if icorr[code] >= 0
      let null_code = code - 1 - icorr[code - 1] / (icorr[code] - icorr[code - 1])
    end
  end
  let code = code + 1
end
let msb_step_lsb = (icorr[32] - icorr[31]) / lsb
let quarter_lsb = ($ibase - $iquarter) / lsb
let hyst_ua = ($ibase - $ihyst) * 1e6
let hyst_lsb = hyst_ua / lsb_ua
echo "lsb_ua = $&lsb_ua"
echo "quarter_lsb = $&quarter_lsb"
echo "hyst_ua = $&hyst_ua"
echo "hyst_lsb = $&hyst_lsb"
echo "null_code = $&null_code"
echo "half_ua = $&half_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "msb_step_lsb = $&msb_step_lsb"
echo "icode0_ua = $&icode0_ua"
echo "icode63_ua = $&icode63_ua"
echo "idd_ua = $&idd_ua"
echo "ib_ua = $&ib_ua"
let isum_ua = mean(isum) * 1e6
let isum_spread_na = (maximum(isum) - minimum(isum)) * 1e9
echo "isum_ua = $&isum_ua"
echo "isum_spread_na = $&isum_spread_na"

* LSB at every trim code, from codes 0 and 63 with the small cells off
let trim_dc4 = @vt4[dc]
let trim_dc3 = @vt3[dc]
let trim_dc2 = @vt2[dc]
let trim_dc1 = @vt1[dc]
let trim_dc0 = @vt0[dc]
let trim_middle = (16 * trim_dc4 + 8 * trim_dc3 + 4 * trim_dc2 + 2 * trim_dc1 + trim_dc0) / $vh
let lsb_trim = vector(32)
let icode0 = 0
let switch_drop_mv = 0
let trim = 0
while trim < 32
  let rest = trim
  let k = 4
  while k >= 0
    let bitv[k] = floor(rest / 2^k)
    let rest = rest - bitv[k] * 2^k
    let k = k - 1
  end
  alter vt0 dc = bitv[0] * $vh
  alter vt1 dc = bitv[1] * $vh
  alter vt2 dc = bitv[2] * $vh
  alter vt3 dc = bitv[3] * $vh
  alter vt4 dc = bitv[4] * $vh
  alter vc0 dc = 0
  alter vc1 dc = 0
  alter vc2 dc = 0
  alter vc3 dc = 0
  alter vc4 dc = 0
  alter vc5 dc = 0
  op
  let icode0 = i(vop) - i(von)
  alter vc0 dc = $vh
  alter vc1 dc = $vh
  alter vc2 dc = $vh
  alter vc3 dc = $vh
  alter vc4 dc = $vh
  alter vc5 dc = $vh
  op
  let lsb_trim[trim] = (i(vop) - i(von) - icode0) / 63 * 1e6
  * drop across MWT4 with every group on
  if trim = 31
    let switch_drop_mv = (v(x1.ng) - v(x1.dt4)) * 1000
  end
  let trim = trim + 1
end

* back to the middle code
setplot const
alter vt4 dc = trim_dc4
alter vt3 dc = trim_dc3
alter vt2 dc = trim_dc2
alter vt1 dc = trim_dc1
alter vt0 dc = trim_dc0

* largest step and the code nearest 0.5 uA
let trim_step_max_pct = 0
let trim_best = 0
let trim = 0
while trim < 32
  let value = lsb_trim[trim]
  echo "lsb_trim{$&trim}_ua = $&value"
  if abs(value - 0.5) < abs(lsb_trim[trim_best] - 0.5)
    let trim_best = trim
  end
  if trim > 0
    let step = abs(value / lsb_trim[trim - 1] - 1) * 100
    if step > trim_step_max_pct
      let trim_step_max_pct = step
    end
  end
  let trim = trim + 1
end
let lsb_best_ua = lsb_trim[trim_best]
echo "trim_middle = $&trim_middle"
echo "trim_best = $&trim_best"
echo "lsb_best_ua = $&lsb_best_ua"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "switch_drop_mv = $&switch_drop_mv"

* MSB settling into the gain-stage input nets: release the hold, step 31 to 32 at 50 ns and back at 150 ns.
* The same run carries the reference kick.
alter rholdp 1e12
alter rholdn 1e12
alter vc0 dc = $vh
alter vc1 dc = $vh
alter vc2 dc = $vh
alter vc3 dc = $vh
alter vc4 dc = $vh
alter vc5 dc = 0
alter vch dc = $vh
alter @vc0[pwl] = [ 0 $vh 50n $vh 50.1n 0 150n 0 150.1n $vh ]
alter @vc1[pwl] = [ 0 $vh 50n $vh 50.1n 0 150n 0 150.1n $vh ]
alter @vc2[pwl] = [ 0 $vh 50n $vh 50.1n 0 150n 0 150.1n $vh ]
alter @vc3[pwl] = [ 0 $vh 50n $vh 50.1n 0 150n 0 150.1n $vh ]
alter @vc4[pwl] = [ 0 $vh 50n $vh 50.1n 0 150n 0 150.1n $vh ]
alter @vc5[pwl] = [ 0 0 50n 0 50.1n $vh 150n $vh 150.1n 0 ]
alter @vch[pwl] = [ 0 $vh ]
tran 20p 450n
let vd = v(loadp) - v(loadn)
meas tran vd_hi avg vd from=130n to=150n
meas tran vd_lo avg vd from=230n to=250n
let band = 0.1 * lsb * 2200
let err_up = abs(vd - vd_hi) - band
let err_dn = abs(vd - vd_lo) - band
meas tran t_up when err_up=0 fall=last from=50n to=150n
meas tran t_dn when err_dn=0 fall=last from=150n to=250n
let settle_up_ns = (t_up - 50n) * 1e9
let settle_dn_ns = (t_dn - 150n) * 1e9
let settle_ns = settle_up_ns
if settle_dn_ns > settle_ns
  let settle_ns = settle_dn_ns
end
let step_mv = (vd_hi - vd_lo) * 1000
echo "msb_step_mv = $&step_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_dn_ns = $&settle_dn_ns"
echo "settle_ns = $&settle_ns"
meas tran x_rest avg v(x1.x) from=250n to=300n
meas tran x_dip min v(x1.x) from=300n to=450n
meas tran x_peak max v(x1.x) from=310n to=450n
meas tran x_held avg v(x1.x) from=420n to=450n
let ref_dip_mv = (x_rest - x_dip) * 1000
let ref_ring_pct = (x_peak - x_held) / (x_held - x_dip) * 100
echo "ref_dip_mv = $&ref_dip_mv"
echo "ref_ring_pct = $&ref_ring_pct"

* quarter and hysteresis switching into the gain-stage input nets at code 37, half off: quarter
* on at 50 ns and off at 150 ns, hysteresis on at 250 ns and off at 350 ns, no kick
alter @ikick[pulse] = [ 0 0 300n 1n 1n 150n 1u ]
alter vch dc = 0
alter vc0 dc = $vh
alter vc1 dc = 0
alter vc2 dc = $vh
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = $vh
alter @vc0[pwl] = [ 0 $vh ]
alter @vc1[pwl] = [ 0 0 ]
alter @vc2[pwl] = [ 0 $vh ]
alter @vc3[pwl] = [ 0 0 ]
alter @vc4[pwl] = [ 0 0 ]
alter @vc5[pwl] = [ 0 $vh ]
alter @vch[pwl] = [ 0 0 ]
alter @vcq[pwl] = [ 0 0 50n 0 50.1n $vh 150n $vh 150.1n 0 ]
alter @vcy[pwl] = [ 0 0 250n 0 250.1n $vh 350n $vh 350.1n 0 ]
tran 10p 450n
let vd = v(loadp) - v(loadn)
meas tran vd_off avg vd from=30n to=50n
meas tran vd_quarter avg vd from=130n to=150n
meas tran vd_rest avg vd from=230n to=250n
meas tran vd_hyst avg vd from=330n to=350n
meas tran vd_end avg vd from=430n to=450n
let quarter_step_mv = (vd_quarter - vd_off) * 1000
let hyst_step_mv = (vd_hyst - vd_rest) * 1000
let band_quarter = 0.1 * abs(vd_quarter - vd_off)
let band_hyst = 0.1 * abs(vd_hyst - vd_rest)
let err_q_on = abs(vd - vd_quarter) - band_quarter
let err_q_off = abs(vd - vd_rest) - band_quarter
let err_y_on = abs(vd - vd_hyst) - band_hyst
let err_y_off = abs(vd - vd_end) - band_hyst
meas tran t_q_on when err_q_on=0 fall=last from=50n to=150n
meas tran t_q_off when err_q_off=0 fall=last from=150n to=250n
meas tran t_y_on when err_y_on=0 fall=last from=250n to=350n
meas tran t_y_off when err_y_off=0 fall=last from=350n to=450n
let quarter_settle_ns = (t_q_on - 50n) * 1e9
if (t_q_off - 150n) * 1e9 > quarter_settle_ns
  let quarter_settle_ns = (t_q_off - 150n) * 1e9
end
let hyst_settle_ns = (t_y_on - 250n) * 1e9
if (t_y_off - 350n) * 1e9 > hyst_settle_ns
  let hyst_settle_ns = (t_y_off - 350n) * 1e9
end
echo "quarter_step_mv = $&quarter_step_mv"
echo "hyst_step_mv = $&hyst_step_mv"
echo "quarter_settle_ns = $&quarter_settle_ns"
echo "hyst_settle_ns = $&hyst_settle_ns"

* Each edge's glitch as the charge that reaches the load against the step, in the first 5 ns:
* the area of vd beyond its level before the edge, over the 2.2 k load.
let against_q_on = (vd - vd_off) * (vd gt vd_off)
let against_y_on = (vd - vd_rest) * (vd gt vd_rest)
meas tran area_q_on integ against_q_on from=50n to=55n
meas tran area_y_on integ against_y_on from=250n to=255n
let quarter_glitch_fc = area_q_on / 2200 * 1e15
let hyst_glitch_fc = area_y_on / 2200 * 1e15
echo "quarter_glitch_fc = $&quarter_glitch_fc"
echo "hyst_glitch_fc = $&hyst_glitch_fc"

* power-up: supply from 0 V in 200 ns at code 0, outputs held, time from 1.71 V to within 1 %
alter rholdp 1m
alter rholdn 1m
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vch dc = 0
alter @vc0[pwl] = [ 0 0 ]
alter @vc1[pwl] = [ 0 0 ]
alter @vc2[pwl] = [ 0 0 ]
alter @vc3[pwl] = [ 0 0 ]
alter @vc4[pwl] = [ 0 0 ]
alter @vc5[pwl] = [ 0 0 ]
alter @vch[pwl] = [ 0 0 ]
alter @vcq[pwl] = [ 0 0 ]
alter @vcy[pwl] = [ 0 0 ]
alter vsup dc = 0
alter vdac dc = 0
alter @vsup[pwl] = [ 0 0 200n $vh ]
alter @vdac[pwl] = [ 0 0 200n $vh ]
tran 1n 2.5u
let isink = -i(vop)
meas tran i_final avg isink from=2.3u to=2.5u
let err_on = abs(isink / i_final - 1) - 0.01
meas tran t_ok when err_on=0 fall=last
let t_171 = 200n * 1.71 / $vh
let powerup_ns = (t_ok - t_171) * 1e9
echo "powerup_ns = $&powerup_ns"
.endc
.end
