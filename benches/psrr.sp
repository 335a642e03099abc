* Kasor supply rejection: a supply tone referred to the input, at the searched code

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_tone=0 ground_tone=0 input_tone=0
.csparam supply={vdd}

.include $ROOT/benches/static.spi

.control
save v(xdut.lim_p) v(xdut.lim_n) v(sign)

* operating code from the static search (no noise or aggressor), which can differ by one step
* from the code that the logic latches in the trim bench
.include $ROOT/benches/search.ctl
echo "code = $&search_code"
echo "half = $&search_half"

* input current to the limiter output
alter @idark[acmag] = 1
ac dec 20 1meg 100meg
let gain = mag(v(xdut.lim_p) - v(xdut.lim_n))
set gain_plot = $curplot
alter @idark[acmag] = 0

* 10 mV on the four vdd pins together
alter @vrgc_src[acmag] = 0.01
alter @vgain_src[acmag] = 0.01
alter @vlim_src[acmag] = 0.01
alter @vaux_src[acmag] = 0.01
ac dec 20 1meg 100meg
let from_supply = mag(v(xdut.lim_p) - v(xdut.lim_n))
set supply_plot = $curplot
alter @vrgc_src[acmag] = 0
alter @vgain_src[acmag] = 0
alter @vlim_src[acmag] = 0
alter @vaux_src[acmag] = 0

* 10 mV on the on-chip ground against the bench ground
alter @vgnd_src[acmag] = 0.01
ac dec 20 1meg 100meg
let from_ground = mag(v(xdut.lim_p) - v(xdut.lim_n))

* input-referred, peak to peak, worst over 1 to 100 MHz
let supply_pp = 2e6 * vecmax({$supply_plot}.from_supply / {$gain_plot}.gain)
let ground_pp = 2e6 * vecmax(from_ground / {$gain_plot}.gain)
let first = supply_pp
let second = ground_pp
.include $ROOT/benches/worse.ctl
let iin_pp_ua = worse
let zt_limiter_dbohm = db({$gain_plot}.gain[0])
echo "supply_pp_ua = $&supply_pp"
echo "ground_pp_ua = $&ground_pp"
echo "iin_pp_ua = $&iin_pp_ua"
echo "zt_limiter_dbohm = $&zt_limiter_dbohm"
.endc

.end
