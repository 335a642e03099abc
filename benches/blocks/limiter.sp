* Limiter block bench
.param vcm=1.2 rsrc=1k cload=30f
.csparam rsrc={rsrc}

vsup vdd 0 {vdd}
iib vdd ib 20u
* hold low: the fast hysteresis is off, as before cal_done
x1 inp inn outp outn ib 0 vdd 0 limiter

* gain-stage output resistance, buffer input and wire as load
* The pulse steps from 14 mV below balance (the dark level) to 50 mV above it for 4 ns.
vip sp 0 dc {vcm} ac 0.5 pulse({vcm-0.007} {vcm+0.025} 10n 0.2n 0.2n 4n 40n)
vin sn 0 dc {vcm} ac 0.5 180 pulse({vcm+0.007} {vcm-0.025} 10n 0.2n 0.2n 4n 40n)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
clp outp 0 {cload}
cln outn 0 {cload}

.control
* operating point
op
let vout_dc = (v(outp) + v(outn)) / 2
let vmid_dc = (v(x1.mid_p) + v(x1.mid_n)) / 2
let vtail1 = v(x1.tail1)
let vtail2 = v(x1.tail2)
let vib = v(ib)
let vod_dc = v(outp) - v(outn)
set vod_dc = "$&vod_dc"
echo "vout_dc = $&vout_dc"
echo "vmid_dc = $&vmid_dc"
echo "vtail1 = $&vtail1"
echo "vtail2 = $&vtail2"
echo "vib = $&vib"

* gain and bandwidth, whole and per stage
ac dec 40 1meg 20g
let vd = v(outp) - v(outn)
let vm = v(x1.mid_p) - v(x1.mid_n)
let vi = v(inp) - v(inn)
let g_all = db(vd)
let g_1 = db(vm / vi)
let g_2 = db(vd / vm)
meas ac gain_db find g_all at=1meg
meas ac gain1_db find g_1 at=1meg
meas ac gain2_db find g_2 at=1meg
let g_all_3 = gain_db - 3
let g_1_3 = gain1_db - 3
let g_2_3 = gain2_db - 3
meas ac f_all when g_all=g_all_3 fall=1
meas ac f_1 when g_1=g_1_3 fall=1
meas ac f_2 when g_2=g_2_3 fall=1
let bw_mhz = f_all / 1e6
let bw1_mhz = f_1 / 1e6
let bw2_mhz = f_2 / 1e6
echo "bw_mhz = $&bw_mhz"
echo "bw1_mhz = $&bw1_mhz"
echo "bw2_mhz = $&bw2_mhz"

* input capacitance per side, differential drive
let yin = (v(sp) - v(inp)) / rsrc / v(inp)
let cin = imag(yin) / (2 * pi * frequency) * 1e15
meas ac cin_ff find cin at=100meg

* input-referred offset, nonzero only with mismatch
let vos_mv = $vod_dc / (10 ^ (gain_db / 20)) * 1000
echo "vos_mv = $&vos_mv"

* supply current, delay and recovery from overdrive
tran 10p 60n
let vod = v(outp) - v(outn)
meas tran idd avg i(vsup) from=2n to=9n
let idd_ma = -idd * 1000
echo "idd_ma = $&idd_ma"
meas tran t_up when vod=0 rise=1
meas tran t_down when vod=0 fall=1
let delay_ns = (t_up - 10.1n) * 1e9
let recover_ns = (t_down - 14.3n) * 1e9
echo "delay_ns = $&delay_ns"
echo "recover_ns = $&recover_ns"
.endc
.end
