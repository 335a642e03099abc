* Kasor supply rejection: a supply tone referred to the input, at the null and at the decision point

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_tone=0 ground_tone=0 input_tone=0
.csparam supply={vdd}

.include $ROOT/benches/static.spi

.control
save v(xdut.lim_p) v(xdut.lim_n) v(xdut.gain_p) v(xdut.gain_n) v(sign)
let null_supply = 0
let null_ground = 0
let trip_ua = 0

* operating code from the static search (no noise or aggressor), which can differ by one step
* from the code that the logic latches in the trim bench
.include $ROOT/benches/search.ctl
echo "code = $&search_code"
echo "half = $&search_half"

* at the null, with its curves kept for the datasheet
set supply_curve = supply_null.txt
set ground_curve = ground_null.txt
.include $ROOT/benches/psrr_tones.ctl
let null_supply = supply_pp
let null_ground = ground_pp
echo "null_supply_pp_ua = $&supply_pp"
echo "null_ground_pp_ua = $&ground_pp"
echo "zt_limiter_dbohm = $&zt_limiter_dbohm"
echo "ground_transfer_na_per_mv = $&ground_transfer"
echo "ground_transfer_peak_mhz = $&ground_transfer_mhz"
echo "ground_at_comparator_na_per_mv = $&ground_at_comparator"

* at the decision point: the threshold code, with the input at its trip
let code_apply = search_code + 10
let code_apply = code_apply - (code_apply - 63) * (code_apply gt 63)
.include $ROOT/benches/apply_code.ctl
.include $ROOT/benches/balance.ctl
let trip_ua = 1e6 * balance_current
echo "trip_ua = $&trip_ua"
set supply_curve = supply_decision.txt
set ground_curve = ground_decision.txt
.include $ROOT/benches/psrr_tones.ctl
echo "decision_supply_pp_ua = $&supply_pp"
echo "decision_ground_pp_ua = $&ground_pp"
echo "decision_ground_transfer_na_per_mv = $&ground_transfer"

* the worst of the four
let first = null_supply
let second = null_ground
.include $ROOT/benches/worse.ctl
let first = worse
let second = supply_pp
.include $ROOT/benches/worse.ctl
let first = worse
let second = ground_pp
.include $ROOT/benches/worse.ctl
echo "iin_pp_ua = $&worse"
.endc

.end
