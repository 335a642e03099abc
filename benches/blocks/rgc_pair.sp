Kasor rgc_pair block bench

* supply and bias
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
iref aux ib dc 20u
cib ib 0 20f

* photodiode (500 fF, 50 Ohm) and bond wire to in
ipd pd 0 dc 0 ac 1 pulse(0 10u 30n 0.5n 0.5n 4n 1)
cpd pd 0 500f
rpd pd pd_series 50
lbond pd_series bond 4.3n
rbond bond bond_sense 1.35
vsense bond_sense in dc 0

* vss_pd bonded beside the anode
lbond_pd vss_pd bond_pd 4.3n
rbond_pd bond_pd 0 1.35

x1 in out_main out_dummy ib vdd rgc_well 0 vss_pd rgc_pair

* gain-stage input and wire
cload_main out_main 0 40f
cload_dummy out_dummy 0 40f

* Loop probes across RG, main and dummy. The series source of the double injection sits
* between RG and the gate of M1 as its Norton equivalent, so the DC loop stays closed.
* The 1 uA DC through RG measures its resistance at the operating point and temperature
* (the kit reports it at nominal temperature) and moves the gate by only 0.2 mV.
iseries_main x1.gate_main x1.boost_main dc 1u ac 0
iinject_main 0 x1.gate_main dc 0 ac 0
iseries_dummy x1.gate_dummy x1.boost_dummy dc 1u ac 0
iinject_dummy 0 x1.gate_dummy dc 0 ac 0

.control
set units = degrees

* operating point
op
let rg_main = (v(x1.boost_main) - v(x1.gate_main)) / 1u
let rg_dummy = (v(x1.boost_dummy) - v(x1.gate_dummy)) / 1u
set opplot = $curplot
echo "in_v = $&v(in)"
echo "in_dummy_v = $&v(x1.in_dummy)"
echo "out_main_v = $&v(out_main)"
echo "out_dummy_v = $&v(out_dummy)"
echo "boost_main_v = $&v(x1.boost_main)"
echo "ib_v = $&v(ib)"
* headroom from node voltages, which the extracted cell keeps (its devices are renumbered)
let m1_vds = v(out_main) - v(in)
let sink_vds = v(in) - v(vss_pd)
let booster_vds = v(x1.boost_main) - v(vss_pd)
echo "m1_vds_v = $&m1_vds"
echo "sink_vds_v = $&sink_vds"
echo "booster_vds_v = $&booster_vds"

* supply current, idle part of a short transient
tran 20p 45n
meas tran idd_avg avg i(vdd) from=10n to=28n
let idd = -1000 * idd_avg
echo "idd_ma = $&idd"
let swing = v(out_dummy) - v(out_main)
meas tran swing_base avg swing from=20n to=29n
meas tran swing_peak max swing from=30n to=40n
let pulse_mv = 1000 * (swing_peak - swing_base)
echo "pulse_10ua_mv = $&pulse_mv"

* transimpedance to out_main - out_dummy, input resistance
ac dec 40 1e5 20e9
let zt = db(v(out_main) - v(out_dummy))
meas ac zt_lf find zt at=1e6
meas ac zt_bw when zt=zt_lf-3 fall=1
meas ac zt_max max zt
let zin = mag(v(in) / i(vsense))
meas ac rinp find zin at=10e6
let bw = zt_bw / 1e6
echo "zt_dbohm = $&zt_lf"
echo "zt_bw_mhz = $&bw"
let peak = zt_max - zt_lf
echo "zt_peak_db = $&peak"
echo "rinp_ohm = $&rinp"
* input-referred offset of this mismatch sample, positive like light
let zt_ohm = 10^(zt_lf / 20)
let offset = 1e6 * ({$opplot}.out_dummy - {$opplot}.out_main) / zt_ohm
echo "offset_ua = $&offset"
alter ipd ac=0

* booster loop gain, main: series injection, then shunt injection at the gate,
* combined as T = (Tv Ti - 1) / (Tv + Ti + 2)
alter iseries_main ac=1
ac dec 40 1e5 50e9
let tv = -(v(x1.gate_main) + {$opplot}.rg_main) / v(x1.gate_main)
set tvplot = $curplot
alter iseries_main ac=0
alter iinject_main ac=1
ac dec 40 1e5 50e9
let irg = (v(x1.boost_main) - v(x1.gate_main)) / {$opplot}.rg_main
let ti = -irg / (irg + 1)
let loop = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac loop_main_lf find loop_db at=1e6
meas ac ugf_main when loop_db=0 fall=1
meas ac phase_main find loop_ph when loop_db=0 fall=1
let pm_main = 180 + phase_main
let ugf_main_mhz = ugf_main / 1e6
set pm_main = "$&pm_main"
set ugf_main = "$&ugf_main_mhz"
set loop_main = "$&loop_main_lf"
alter iinject_main ac=0

* booster loop gain, dummy
alter iseries_dummy ac=1
ac dec 40 1e5 50e9
let tv = -(v(x1.gate_dummy) + {$opplot}.rg_dummy) / v(x1.gate_dummy)
set tvplot = $curplot
alter iseries_dummy ac=0
alter iinject_dummy ac=1
ac dec 40 1e5 50e9
let irg = (v(x1.boost_dummy) - v(x1.gate_dummy)) / {$opplot}.rg_dummy
let ti = -irg / (irg + 1)
let loop = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = cph(loop)
meas ac loop_dummy_lf find loop_db at=1e6
meas ac ugf_dummy when loop_db=0 fall=1
meas ac phase_dummy find loop_ph when loop_db=0 fall=1
let pm_dummy = 180 + phase_dummy
let ugf_dummy_mhz = ugf_dummy / 1e6
set pm_dummy = "$&pm_dummy"
set ugf_dummy = "$&ugf_dummy_mhz"

* worse of the two loops
set pm = $pm_main
set ugf = $ugf_main
if $pm_dummy < $pm_main
  set pm = $pm_dummy
  set ugf = $ugf_dummy
end
echo "rgc_pm_main_deg = $pm_main"
echo "rgc_pm_dummy_deg = $pm_dummy"
echo "rgc_pm_deg = $pm"
echo "rgc_ugf_mhz = $ugf"
echo "rgc_loop_db = $loop_main"
.endc

.end
