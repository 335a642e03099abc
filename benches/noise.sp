* Kasor input noise, an estimate from .noise: output noise at the gain stage over its transimpedance

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_tone=0 ground_tone=0 input_tone=1
.csparam supply={vdd}

.include $ROOT/benches/static.spi

.control
save all

* null as the search finds it, half dropped
.include $ROOT/benches/search.ctl
let code_apply = search_code
.include $ROOT/benches/apply_code.ctl
alter vhalf_src = 0

ac dec 20 1meg 10g
let zt = mag(v(xdut.gain_p) - v(xdut.gain_n))
let zt_low = zt[0]
set gain_plot = $curplot

noise v(xdut.gain_p, xdut.gain_n) idark dec 20 1meg 10g 0
let in_rms_na = 1e9 * onoise_total / {$gain_plot}.zt_low
let onoise_uv = 1e6 * onoise_total
echo "onoise_uv = $&onoise_uv"
echo "in_rms_na = $&in_rms_na"
.endc

.end
