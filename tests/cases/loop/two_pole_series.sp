* Double injection through a resistor, in Norton form: a loop of an inverting gain with two
* poles, 1 kOhm out and 10 kOhm load.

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

.endc
.end
