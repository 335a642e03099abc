* Static search, then the offset moved and the search taken again from its last result

.param vdd=1.8
.csparam supply={vdd}

vcode5_src c5 0 0
vcode4_src c4 0 0
vcode3_src c3 0 0
vcode2_src c2 0 0
vcode1_src c1 0 0
vcode0_src c0 0 0
vhalf_src h 0 0
vquarter_src q 0 0
voffset offset 0 dc FIRST_UA

* sign is high while the offset, toward the light, beats the correction (code - 26.5) x 0.5 uA
* less the half cell's 0.25 uA and the quarter cell's 0.125 uA
bcode code_value 0 v = (v(c5) * 32 + v(c4) * 16 + v(c3) * 8 + v(c2) * 4 + v(c1) * 2 + v(c0)) / {vdd}
bsign sign 0 v = (v(offset) - (v(code_value) - 26.5) * 0.5 + 0.25 * v(h) / {vdd} + 0.125 * v(q) / {vdd}) > 0 ? {vdd} : 0
rcode code_value 0 1k
rsign sign 0 1k

.control
.include ROOT/benches/search.ctl
alter voffset dc = SECOND_UA
.include ROOT/benches/near.ctl
echo "near_code = $&search_code"
echo "near_half = $&search_half"
.include ROOT/benches/search.ctl
echo "static_code = $&search_code"
echo "static_half = $&search_half"
.endc
.end
