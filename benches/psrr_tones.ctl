* Supply and ground tones at the present operating point, referred to the input at the limiter's
* output. Leaves supply_pp and ground_pp (uA peak to peak for 20 mV, worst over 1 to 100 MHz),
* zt_limiter_dbohm, and the ground's transfer to the input up to 2 GHz in nA per mV: its peak
* (ground_transfer, at ground_transfer_mhz), its values at 0.1, 0.6, 1 and 2 GHz, and its peak as
* the comparator sees it, referred by the transimpedance at low frequency (ground_at_comparator).
* Writes the supply and ground curves to the files named by the variables supply_curve and
* ground_curve.

setplot const
let supply_pp = 0
let ground_pp = 0
let ground_transfer = 0
let ground_transfer_mhz = 0
let ground_at_comparator = 0
let zt_limiter_dbohm = 0

* input current to the limiter output
alter @idark[acmag] = 1
ac dec 20 1meg 2g
let tone_gain = mag(v(xdut.lim_p) - v(xdut.lim_n))
set tone_gain_plot = $curplot
alter @idark[acmag] = 0

* 10 mV on the four vdd pins together
alter @vrgc_src[acmag] = 0.01
alter @vgain_src[acmag] = 0.01
alter @vlim_src[acmag] = 0.01
alter @vaux_src[acmag] = 0.01
ac dec 20 1meg 100meg
let tone_input = 2e6 * mag(v(xdut.lim_p) - v(xdut.lim_n)) / {$tone_gain_plot}.tone_gain[0,40]
let supply_pp = vecmax(tone_input)
wrdata $supply_curve tone_input
alter @vrgc_src[acmag] = 0
alter @vgain_src[acmag] = 0
alter @vlim_src[acmag] = 0
alter @vaux_src[acmag] = 0

* 10 mV on the on-chip ground against the bench ground
alter @vgnd_src[acmag] = 0.01
ac dec 20 1meg 2g
let tone_input = 2e6 * mag(v(xdut.lim_p) - v(xdut.lim_n)) / {$tone_gain_plot}.tone_gain
let ground_pp = vecmax(tone_input[0,40])
let ground_transfer = 1e3 * vecmax(tone_input) / 20
meas ac ground_transfer_hz max_at tone_input
let ground_transfer_mhz = ground_transfer_hz / 1e6
let tone_transfer = 1e3 * tone_input / 20
wrdata $ground_curve tone_transfer
meas ac ground_transfer_100meg find tone_transfer at=100meg
meas ac ground_transfer_600meg find tone_transfer at=600meg
meas ac ground_transfer_1g find tone_transfer at=1g
meas ac ground_transfer_2g find tone_transfer at=2g
let tone_comparator = 1e3 * 2e6 * mag(v(xdut.lim_p) - v(xdut.lim_n)) / {$tone_gain_plot}.tone_gain[0] / 20
let ground_at_comparator = vecmax(tone_comparator)
alter @vgnd_src[acmag] = 0

let zt_limiter_dbohm = db({$tone_gain_plot}.tone_gain[0])
