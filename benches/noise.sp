* Kasor input noise, an estimate from .noise: output noise at the comparator's input (the limiter
* output) over the transimpedance to that point, and the same at the gain-stage output

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_tone=0 ground_tone=0 input_tone=1
.csparam supply={vdd}

.include $ROOT/benches/static.spi

.control
save all

* operating code from the static search (no noise or aggressor), which can differ by one step
* from the code that the logic latches in the trim bench
.include $ROOT/benches/search.ctl
echo "code = $&search_code"
echo "half = $&search_half"

ac dec 20 1meg 10g
let zt_gain = mag(v(xdut.gain_p) - v(xdut.gain_n))
let zt_limiter = mag(v(xdut.lim_p) - v(xdut.lim_n))
let gain_low = zt_gain[0]
let limiter_low = zt_limiter[0]
set gain_plot = $curplot
echo "limiter_low_ohm = $&limiter_low"

* the comparator's transfer, from which the injected noise source is sized
wrdata transfer.txt zt_limiter

* comparator input
noise v(xdut.lim_p, xdut.lim_n) idark dec 20 1meg 10g 0
let in_rms_na = 1e9 * onoise_total / {$gain_plot}.limiter_low
echo "in_rms_na = $&in_rms_na"

* gain-stage output
noise v(xdut.gain_p, xdut.gain_n) idark dec 20 1meg 10g 0
let in_gain_rms_na = 1e9 * onoise_total / {$gain_plot}.gain_low
echo "in_gain_rms_na = $&in_gain_rms_na"
.endc

.end
