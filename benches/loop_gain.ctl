* Loop gain by Middlebrook's double injection at one break: the 0 V source $probe_v runs
* from node $probe_drive (the loop's driver) to node $probe_load, and the 0 A source
* $probe_i feeds $probe_drive. Leaves the loop gain in loop_gain, and loop_pm_deg and
* loop_fu_hz: the phase margin and unity-gain frequency of its first fall through 1.
alter $probe_v acmag = 1
ac dec 40 1meg 100g
let loop_voltage = -v($probe_drive) / v($probe_load)
set loop_first = $curplot
alter $probe_v acmag = 0
alter $probe_i acmag = 1
ac dec 40 1meg 100g
let loop_current = -(i($probe_v) + 1) / i($probe_v)
alter $probe_i acmag = 0
let loop_gain = ({$loop_first}.loop_voltage * loop_current - 1) / ({$loop_first}.loop_voltage + loop_current + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac loop_fu_hz when loop_mag=1 fall=1
meas ac loop_phase_fu find loop_phase when loop_mag=1 fall=1
let loop_pm_deg = 180 + loop_phase_fu
