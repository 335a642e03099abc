* Combines the two injections of loop_series.ctl (loop_voltage in the
* plot $loop_first, loop_current in the current one) into loop_gain, loop_pm_deg and loop_fu_hz
let loop_gain = ({$loop_first}.loop_voltage * loop_current - 1) / ({$loop_first}.loop_voltage + loop_current + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)

* A loop whose gain never reaches 1 can't ring, and is given a margin of 180 degrees
let loop_peak = vecmax(loop_mag)
if loop_peak lt 1
  let loop_fu_hz = 0
  let loop_pm_deg = 180
else
  meas ac loop_fu_hz when loop_mag=1 fall=1
  meas ac loop_phase_fu find loop_phase when loop_mag=1 fall=1
  let loop_pm_deg = 180 + loop_phase_fu
end
