* Kasor walk: detect delay of a 10 uA and a 100 uA pulse at the operating code

.include $ROOT/spice/kasor.spice

.param vdd=1.8
.param supply_tone=0 ground_tone=0 input_tone=0
.csparam supply={vdd}

.include $ROOT/benches/static.spi

* 4 ns pulses with 0.5 ns edges: 10 uA at 20 ns, 100 uA at 70 ns, then 7, 20 and 50 uA for the
* datasheet's curve
iweak pd_junction 0 pulse(0 10u 20n 0.5n 0.5n 3.5n 1 1)
istrong pd_junction 0 pulse(0 100u 70n 0.5n 0.5n 3.5n 1 1)
inear pd_junction 0 pulse(0 7u 120n 0.5n 0.5n 3.5n 1 1)
imiddle pd_junction 0 pulse(0 20u 170n 0.5n 0.5n 3.5n 1 1)
ilarge pd_junction 0 pulse(0 50u 220n 0.5n 0.5n 3.5n 1 1)

.control
save v(detect) v(sign)

* static search (no noise or aggressor), then the 10 LSB step and cal_done
.include $ROOT/benches/search.ctl
let code_apply = search_code + 10
let code_apply = code_apply - (code_apply - 63) * (code_apply gt 63)
.include $ROOT/benches/apply_code.ctl
alter vcal_done_src = $&supply
echo "code = $&code_apply"

tran 10p 260n
let level = supply / 2
meas tran weak when v(detect)=$&level rise=1 td=20n
meas tran strong when v(detect)=$&level rise=1 td=70n
let delay_weak_ns = (weak - 20n) * 1e9
let delay_strong_ns = (strong - 70n) * 1e9
let walk_ns = abs(delay_weak_ns - delay_strong_ns)
echo "delay_weak_ns = $&delay_weak_ns"
echo "delay_strong_ns = $&delay_strong_ns"
echo "walk_ns = $&walk_ns"
meas tran near when v(detect)=$&level rise=1 td=120n
meas tran middle when v(detect)=$&level rise=1 td=170n
meas tran large when v(detect)=$&level rise=1 td=220n
let delay_7ua_ns = (near - 120n) * 1e9
let delay_20ua_ns = (middle - 170n) * 1e9
let delay_50ua_ns = (large - 220n) * 1e9
echo "delay_7ua_ns = $&delay_7ua_ns"
echo "delay_20ua_ns = $&delay_20ua_ns"
echo "delay_50ua_ns = $&delay_50ua_ns"
.endc

.end
