* Static search, as the logic runs it: the quarter cell on throughout, the six code bits MSB first
* with half on, then the half cell as a seventh bit, each kept while sign is high. Expects the
* vector supply, leaves the code in search_code and the half cell in search_half, and leaves the
* DAC at that setting with the quarter cell off.
let search_level = supply / 2
alter vquarter_src = $&supply
alter vhalf_src = $&supply
let search_code = 0
let search_bit = 5
while search_bit ge 0
  let code_apply = search_code + 2^search_bit
.include apply_code.ctl
  op
  if v(sign) gt search_level
    let search_code = code_apply
  end
  let search_bit = search_bit - 1
end
let code_apply = search_code
.include apply_code.ctl
alter vhalf_src = 0
op
let search_half = 1
if v(sign) gt search_level
  let search_half = 0
end
let search_volts = supply * search_half
alter vhalf_src = $&search_volts
alter vquarter_src = 0
