* Kasor loop stability at the searched code: the RGC booster loops, main and dummy, the gain
* stage's shunt feedback, differential and common mode, and the offset DAC's reference loop

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_tone=0 ground_tone=0 input_tone=0
.csparam supply={vdd}

.include $ROOT/benches/static.spi

* Injection across RG in each booster loop and across RS at the input of the DAC's reference OTA.
* Each carries no current but the 1 uA DC of its series source, since the gate behind it draws none,
* so its value at the operating point and temperature is its voltage over that 1 uA. The current is
* equal on both sides of the RGC and leaves the null in place.
iseries_main xdut.xrgc.gate_main xdut.xrgc.boost_main dc 1u
ishunt_main 0 xdut.xrgc.gate_main dc 0
iseries_dummy xdut.xrgc.gate_dummy xdut.xrgc.boost_dummy dc 1u
ishunt_dummy 0 xdut.xrgc.gate_dummy dc 0
iseries_dac xdut.xdac.sense xdut.xdac.x dc 1u
ishunt_dac 0 xdut.xdac.sense dc 0

* Injection at the gain stage's pins, whose feedback (Rf with Cf) closes inside the cell
ixp 0 xdut.out_main dc 0
ixn 0 xdut.out_dummy dc 0
iyp 0 xdut.gain_p dc 0
iyn 0 xdut.gain_n dc 0

.control
save all

* operating code from the static search (no noise or aggressor), which can differ by one step
* from the code that the logic latches in the trim bench
.include $ROOT/benches/search.ctl
echo "code = $&search_code"
echo "half = $&search_half"
op
set operating = $curplot
let rg_main = abs(v(xdut.xrgc.boost_main) - v(xdut.xrgc.gate_main)) / 1u
let rg_dummy = abs(v(xdut.xrgc.boost_dummy) - v(xdut.xrgc.gate_dummy)) / 1u
let rs_dac = abs(v(xdut.xdac.x) - v(xdut.xdac.sense)) / 1u
echo "rg_main_ohm = $&rg_main"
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

* gain stage feedback, differential and common mode
set loop_x_p = ixp
set loop_x_n = ixn
set loop_y_p = iyp
set loop_y_n = iyn
set loop_in_p = xdut.out_main
set loop_in_n = xdut.out_dummy
set loop_out_p = xdut.gain_p
set loop_out_n = xdut.gain_n

setplot $operating
let loop_sign = -1
.include $ROOT/benches/loop_ports.ctl
set gain_differential = "$&loop_pm_deg"
echo "gain_pm_differential_deg = $&loop_pm_deg"
echo "gain_loop_peak_differential = $&loop_peak"

setplot $operating
let loop_sign = 1
.include $ROOT/benches/loop_ports.ctl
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
