* Kasor loop stability at the searched code: the RGC booster loops, main and dummy, the
* gain stage's shunt feedback, differential and common mode, and the offset DAC's reference loop

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_tone=0 ground_tone=0 input_tone=0
.csparam supply={vdd}

.include $ROOT/benches/static.spi

* Injection across RG in each booster loop, across each Rf of the gain stage and across RS at the
* input of the DAC's reference OTA. Each resistor's value at the operating point is its voltage over
* its own current, since ngspice reports the kit resistor at its nominal temperature. The 1 uA DC
* makes sure that current is not near zero, and is equal on both sides, so it leaves the null where
* it was.
iseries_main xdut.xrgc.gate_main xdut.xrgc.boost_main dc 1u
ishunt_main 0 xdut.xrgc.gate_main dc 0
iseries_dummy xdut.xrgc.gate_dummy xdut.xrgc.boost_dummy dc 1u
ishunt_dummy 0 xdut.xrgc.gate_dummy dc 0
iseries_p xdut.out_main xdut.gain_p dc 1u
ishunt_p 0 xdut.out_main dc 0
iseries_n xdut.out_dummy xdut.gain_n dc 1u
ishunt_n 0 xdut.out_dummy dc 0
iseries_dac xdut.xdac.sense xdut.xdac.x dc 1u
ishunt_dac 0 xdut.xdac.sense dc 0

.control
save all

* operating code from the static search (no noise or aggressor), which can differ by one step
* from the code that the logic latches in the trim bench
.include $ROOT/benches/search.ctl
echo "code = $&search_code"
echo "half = $&search_half"
op
set operating = $curplot
let rg_main = abs((v(xdut.xrgc.boost_main) - v(xdut.xrgc.gate_main)) / @r.xdut.xrgc.xrg_main.rbody[i])
let rg_dummy = abs((v(xdut.xrgc.boost_dummy) - v(xdut.xrgc.gate_dummy)) / @r.xdut.xrgc.xrg_dummy.rbody[i])
let rf_p = abs((v(xdut.gain_p) - v(xdut.out_main)) / @r.xdut.xgain.xrf1.rbody[i])
let rf_n = abs((v(xdut.gain_n) - v(xdut.out_dummy)) / @r.xdut.xgain.xrf2.rbody[i])
let rf_mean = (rf_p + rf_n) / 2
let rs_dac = abs((v(xdut.xdac.x) - v(xdut.xdac.sense)) / @r.xdut.xdac.xrs.rbody[i])
echo "rg_main_ohm = $&rg_main"
echo "rf_mean_ohm = $&rf_mean"
echo "rs_dac_ohm = $&rs_dac"

* booster loop, main
setplot $operating
let loop_ohm = rg_main
set loop_series = iseries_main
set loop_shunt = ishunt_main
set loop_drive = xdut.xrgc.boost_main
set loop_load = xdut.xrgc.gate_main
.include $ROOT/benches/loop_series.ctl
set rgc_main = "$&loop_pm_deg"
let loop_fu_mhz = loop_fu_hz / 1e6
echo "rgc_pm_main_deg = $&loop_pm_deg"
echo "rgc_fu_main_mhz = $&loop_fu_mhz"

* booster loop, dummy
setplot $operating
let loop_ohm = rg_dummy
set loop_series = iseries_dummy
set loop_shunt = ishunt_dummy
set loop_drive = xdut.xrgc.boost_dummy
set loop_load = xdut.xrgc.gate_dummy
.include $ROOT/benches/loop_series.ctl
set rgc_dummy = "$&loop_pm_deg"
echo "rgc_pm_dummy_deg = $&loop_pm_deg"

* gain stage feedback through Rf
set loop_series_p = iseries_p
set loop_shunt_p = ishunt_p
set loop_series_n = iseries_n
set loop_shunt_n = ishunt_n
set loop_drive_p = xdut.gain_p
set loop_load_p = xdut.out_main
set loop_drive_n = xdut.gain_n
set loop_load_n = xdut.out_dummy

setplot $operating
let loop_ohm = rf_mean
let loop_sign = -1
.include $ROOT/benches/loop_series_pair.ctl
set gain_differential = "$&loop_pm_deg"
let loop_fu_mhz = loop_fu_hz / 1e6
echo "gain_pm_differential_deg = $&loop_pm_deg"
echo "gain_fu_differential_mhz = $&loop_fu_mhz"
echo "gain_loop_peak_differential = $&loop_peak"

setplot $operating
let loop_ohm = rf_mean
let loop_sign = 1
.include $ROOT/benches/loop_series_pair.ctl
set gain_common = "$&loop_pm_deg"
echo "gain_pm_common_deg = $&loop_pm_deg"
echo "gain_loop_peak_common = $&loop_peak"

* offset DAC reference loop, across RS at the OTA input
setplot $operating
let loop_ohm = rs_dac
set loop_series = iseries_dac
set loop_shunt = ishunt_dac
set loop_drive = xdut.xdac.x
set loop_load = xdut.xdac.sense
.include $ROOT/benches/loop_series.ctl
let loop_fu_mhz = loop_fu_hz / 1e6
echo "dac_pm_deg = $&loop_pm_deg"
echo "dac_fu_mhz = $&loop_fu_mhz"

* the worse of each pair
let first = $rgc_main
let second = $rgc_dummy
.include $ROOT/benches/least.ctl
echo "rgc_pm_deg = $&least"
let first = $gain_differential
let second = $gain_common
.include $ROOT/benches/least.ctl
echo "gain_pm_deg = $&least"
.endc

.end
