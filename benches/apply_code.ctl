* Drive the code sources with the vector code_apply
let code_bit = 5
foreach source vcode5_src vcode4_src vcode3_src vcode2_src vcode1_src vcode0_src
  let code_volts = supply * (floor(code_apply / 2^code_bit) - 2 * floor(code_apply / 2^(code_bit + 1)))
  alter $source = $&code_volts
  let code_bit = code_bit - 1
end
