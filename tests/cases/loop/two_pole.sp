* Double injection on a loop whose gain is known: an inverting gain A0 with poles at
* P1_HZ and P2_HZ, 1 kOhm out, 10 kOhm load at the break, so T = A0 x 10/11 / ((1 + s/p1)(1 + s/p2))

.param a0=A0
.param tau1={1 / (6.283185307 * P1_HZ)}
.param tau2={1 / (6.283185307 * P2_HZ)}

e1 n1 0 0 load {a0}
r1 n1 n2 1k
c1 n2 0 {tau1 / 1k}
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {tau2 / 1k}
e3 n5 0 n4 0 1
rout n5 drive 1k
vprobe load drive dc 0
iprobe 0 drive dc 0
rload load 0 10k

.control
set probe_v = vprobe
set probe_i = iprobe
set probe_drive = drive
set probe_load = load
.include ROOT/benches/loop_gain.ctl
let loop_dc = loop_mag[0]
echo "loop_dc = $&loop_dc"
echo "loop_fu_hz = $&loop_fu_hz"
echo "loop_pm_deg = $&loop_pm_deg"
.endc
.end
