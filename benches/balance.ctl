* Sets the dark current idark where the limiter's outputs balance at the present code, and leaves
* it in balance_current. The gain stage's outputs are linear over the whole range, so a secant
* on them finds the trip within the limiter's own offset; two more on the limiter's outputs close it.
* Its vectors live in the const plot, so that they outlast each op.
setplot const
let balance_low = 0
let balance_high = 0
let balance_current = 0
let balance_next = 0
let balance_step = 20n
let balance_pass = 0
alter @idark[dc] = 0
op
let balance_low = v(xdut.gain_p) - v(xdut.gain_n)
alter @idark[dc] = 10u
op
let balance_high = v(xdut.gain_p) - v(xdut.gain_n)
let balance_current = -10u * balance_low / (balance_high - balance_low)
while balance_pass lt 2
  alter @idark[dc] = $&balance_current
  op
  let balance_low = v(xdut.lim_p) - v(xdut.lim_n)
  let balance_next = balance_current + balance_step
  alter @idark[dc] = $&balance_next
  op
  let balance_high = v(xdut.lim_p) - v(xdut.lim_n)
  let balance_current = balance_current - balance_step * balance_low / (balance_high - balance_low)
  let balance_pass = balance_pass + 1
end
alter @idark[dc] = $&balance_current
op
