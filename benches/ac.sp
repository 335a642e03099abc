* Kasor transimpedance and bandwidth at the gain-stage output, photodiode model, limiter as load

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_tone=0 ground_tone=0 input_tone=1
.csparam supply={vdd}

.include $ROOT/benches/static.spi

.control
save v(xdut.gain_p) v(xdut.gain_n) v(xdut.lim_p) v(xdut.lim_n) v(sign)

* operating code from the static search (no noise or aggressor), which can differ by one step
* from the code that the logic latches in the trim bench
.include $ROOT/benches/search.ctl
echo "code = $&search_code"
echo "half = $&search_half"

ac dec 50 1meg 10g
let zt = mag(v(xdut.gain_p) - v(xdut.gain_n))
let zt_dbohm = db(zt[0])
let edge = zt[0] / sqrt(2)
meas ac bw when zt=$&edge fall=1
let bw_mhz = bw / 1e6
let peak_db = db(vecmax(zt) / zt[0])
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peak_db"

* the same at the comparator's input, where the channel decides
let zl = mag(v(xdut.lim_p) - v(xdut.lim_n))
let zl_edge = zl[0] / sqrt(2)
meas ac bw_comp when zl=$&zl_edge fall=1
let bw_comparator_mhz = bw_comp / 1e6
let peak_comparator_db = db(vecmax(zl) / zl[0])
echo "bw_comparator_mhz = $&bw_comparator_mhz"
echo "peaking_comparator_db = $&peak_comparator_db"

* the curve, for the datasheet
wrdata zt.txt zt zl
.endc

.end
