* Static search: MSB first with half asserted, keeping a bit while sign is high.
* Expects the vector supply, and leaves the searched code in the vector search_code.
let search_level = supply / 2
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
