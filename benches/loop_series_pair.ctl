* As loop_series.ctl, for a differential pair of loops: the sources of side p and side n
* ($loop_series_p, $loop_shunt_p, $loop_series_n, $loop_shunt_n, nodes $loop_drive_p,
* $loop_load_p, $loop_drive_n, $loop_load_n) inject together, in phase for loop_sign = 1
* (common mode) or in opposite phase for loop_sign = -1 (differential). loop_ohm and loop_sign
* are vectors of the current plot, loop_ohm the mean of the resistors at the operating point.
set loop_base = $curplot
let loop_n = loop_sign
alter $loop_series_p acmag = 1
alter $loop_series_n acmag = $&loop_n
ac dec 40 1meg 100g
let loop_load = (v($loop_load_p) + {$loop_base}.loop_sign * v($loop_load_n)) / 2
let loop_voltage = -(loop_load + {$loop_base}.loop_ohm) / loop_load
set loop_first = $curplot
alter $loop_series_p acmag = 0
alter $loop_series_n acmag = 0
alter $loop_shunt_p acmag = 1
let loop_n = {$loop_base}.loop_sign
alter $loop_shunt_n acmag = $&loop_n
ac dec 40 1meg 100g
let loop_branch = (v($loop_drive_p) - v($loop_load_p) + {$loop_base}.loop_sign * (v($loop_drive_n) - v($loop_load_n))) / (2 * {$loop_base}.loop_ohm)
let loop_current = -loop_branch / (loop_branch + 1)
alter $loop_shunt_p acmag = 0
alter $loop_shunt_n acmag = 0
.include loop_margin.ctl
