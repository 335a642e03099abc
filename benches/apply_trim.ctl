* Drive the trim register's sources with the vector trim_apply
let trim_bit = 4
foreach source vtrim4_src vtrim3_src vtrim2_src vtrim1_src vtrim0_src
  let trim_volts = supply * (floor(trim_apply / 2^trim_bit) - 2 * floor(trim_apply / 2^(trim_bit + 1)))
  alter $source = $&trim_volts
  let trim_bit = trim_bit - 1
end
