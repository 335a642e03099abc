* Loop gain of a feedback pair from its pins alone, for a loop that closes inside a cell. Currents
* are injected at the input pins ($loop_in_p, $loop_in_n, by the sources $loop_x_p, $loop_x_n) and
* at the output pins ($loop_out_p, $loop_out_n, sources $loop_y_p, $loop_y_n), in opposite phase
* for loop_sign = -1 (differential) and in phase for 1 (common mode). The two impedance runs give
* the two-port admittances, and the loop gain is the return ratio of the pair's non-reciprocal
* part y21 - y12 against the feedback admittance -y12. Leaves loop_pm_deg and loop_peak (the
* largest loop gain); a loop that never reaches unity gain gets 180 degrees.
set loop_base = $curplot
let loop_n = loop_sign
alter $loop_x_p acmag = 1
alter $loop_x_n acmag = $&loop_n
ac dec 40 1meg 20g
let z11 = (v($loop_in_p) + {$loop_base}.loop_sign * v($loop_in_n)) / 2
let z21 = (v($loop_out_p) + {$loop_base}.loop_sign * v($loop_out_n)) / 2
set loop_first = $curplot
alter $loop_x_p acmag = 0
alter $loop_x_n acmag = 0
alter $loop_y_p acmag = 1
let loop_n = {$loop_base}.loop_sign
alter $loop_y_n acmag = $&loop_n
ac dec 40 1meg 20g
let z12 = (v($loop_in_p) + {$loop_base}.loop_sign * v($loop_in_n)) / 2
let z22 = (v($loop_out_p) + {$loop_base}.loop_sign * v($loop_out_n)) / 2
alter $loop_y_p acmag = 0
alter $loop_y_n acmag = 0
let det = {$loop_first}.z11 * z22 - z12 * {$loop_first}.z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -{$loop_first}.z21 / det
let y22 = {$loop_first}.z11 / det
let loop_gain = (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let loop_peak = vecmax(loop_mag)
if loop_peak lt 1
  let loop_pm_deg = 180
else
  meas ac loop_phase_fu find loop_phase when loop_mag=1 fall=1
  let loop_pm_deg = 180 + loop_phase_fu
end
