* Double injection through a resistor, in Norton form: loops of an inverting gain with two
* poles, 1 kOhm out and 10 kOhm load, one alone and a pair in differential and common mode.
* The resistor between the pair's loads loads the differential loop only.

.param a0=A0
.param tau1={1 / (6.283185307 * P1_HZ)}
.param tau2={1 / (6.283185307 * P2_HZ)}

.subckt two_pole load drive amp_out
e1 n1 0 0 load {a0}
r1 n1 n2 1k
c1 n2 0 {tau1 / 1k}
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {tau2 / 1k}
e3 amp_out 0 n4 0 1
rout amp_out drive 1k
vshort drive load 0
rload load 0 10k
.ends

xsingle load_s drive_s amp_s two_pole
iseries_s load_s amp_s dc 0
ishunt_s 0 load_s dc 0

xp load_p drive_p amp_p two_pole
xn load_n drive_n amp_n two_pole
iseries_p load_p amp_p dc 0
ishunt_p 0 load_p dc 0
iseries_n load_n amp_n dc 0
ishunt_n 0 load_n dc 0
rcouple load_p load_n COUPLE_OHM

.control
op
let loop_ohm = 1000

set loop_series = iseries_s
set loop_shunt = ishunt_s
set loop_drive = amp_s
set loop_load = load_s
.include ROOT/benches/loop_series.ctl
echo "single_fu_hz = $&loop_fu_hz"
echo "single_pm_deg = $&loop_pm_deg"

setplot op1
let loop_ohm = 1000
set loop_series_p = iseries_p
set loop_shunt_p = ishunt_p
set loop_series_n = iseries_n
set loop_shunt_n = ishunt_n
set loop_drive_p = amp_p
set loop_load_p = load_p
set loop_drive_n = amp_n
set loop_load_n = load_n
let loop_sign = -1
.include ROOT/benches/loop_series_pair.ctl
echo "differential_fu_hz = $&loop_fu_hz"
echo "differential_pm_deg = $&loop_pm_deg"

setplot op1
let loop_ohm = 1000
let loop_sign = 1
.include ROOT/benches/loop_series_pair.ctl
echo "common_fu_hz = $&loop_fu_hz"
echo "common_pm_deg = $&loop_pm_deg"
.endc
.end
