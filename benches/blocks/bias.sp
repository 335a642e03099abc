* Bias block bench

vsup vdd 0 {vdd}
xbias ib_rgc ib_gain ib_dac ib_lim ib_buf vdd 0 bias

* every output held near the diode level of its load
vrgc ib_rgc 0 dc 0.6
vgain ib_gain 0 dc 0.6
vdac ib_dac 0 dc 0.6
vlim ib_lim 0 dc 0.6
vbuf ib_buf 0 dc 0.6

.control
op
let ib_rgc = i(vrgc) * 1e6
let ib_gain = i(vgain) * 1e6
let ib_dac = i(vdac) * 1e6
let ib_lim = i(vlim) * 1e6
let ib_buf = i(vbuf) * 1e6
let idd_ua = -i(vsup) * 1e6
echo "ib_rgc = $&ib_rgc"
echo "ib_gain = $&ib_gain"
echo "ib_dac = $&ib_dac"
echo "ib_lim = $&ib_lim"
echo "ib_buf = $&ib_buf"
echo "idd_ua = $&idd_ua"
.endc
.end
