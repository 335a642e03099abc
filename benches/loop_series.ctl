* Loop gain by double injection where the loop runs through a resistor. The series source
* of the method is injected in its Norton form: $loop_series, a current source across the
* resistor from node $loop_load to node $loop_drive (the loop's driver), with the resistor's
* value at the operating point in the vector loop_ohm of the current plot. $loop_shunt feeds $loop_load.
* Leaves loop_gain, and loop_pm_deg and loop_fu_hz where its magnitude first falls through 1.
set loop_base = $curplot
alter $loop_series acmag = 1
ac dec 40 1meg 100g
let loop_voltage = -(v($loop_load) + {$loop_base}.loop_ohm) / v($loop_load)
set loop_first = $curplot
alter $loop_series acmag = 0
alter $loop_shunt acmag = 1
ac dec 40 1meg 100g
let loop_branch = (v($loop_drive) - v($loop_load)) / {$loop_base}.loop_ohm
let loop_current = -loop_branch / (loop_branch + 1)
alter $loop_shunt acmag = 0
.include loop_margin.ctl
