# Model bench cases

Waveforms in the forms that the model bench reads. channel_detect.txt is ngspice's wrdata of v(detect) with a 1.8 V supply: it rises from 0.2 V at 11.5 ns to 1.6 V at 11.7 ns, so it crosses 0.9 V at 11.6 ns, 1.6 ns after a pulse that starts at 10 ns. model_detect.txt is the model's pulse bench output, detect as vertical steps of 0 and 1, rising at 1001.804 ns. In lit_at_start.txt detect is high at 10 ns, falls at 11.1 ns and rises again at 12.1 ns. garbled.txt holds a nan that ngspice would not write. step.txt is the limiter step as wrdata of the limiter's input and detect: the input crosses 0 V at 2.5 ns and detect crosses 0.9 V at 3.2 ns. In step_unpaired.txt the two time columns disagree. ac_garbled.txt has a row without its imaginary part.

parameters.svh is a parameter file as the model bench writes it, with an offset of 1 uA, an LSB of 0.5 uA at the trim register's reset code 16 and the tester's trim code 26, and parameters_partial.svh lacks its LSB_A and its trim code. corners.svh holds the corner macros of tt and of ss_cold, whose trim code is missing. calibrations.txt holds four rows of the calibration bench for two lanes and two offset shifts, -2 and +3 uA. With those parameters the first three residuals are +0.25, -0.25 and +0.25 uA, their thresholds 5.25, 4.75 and 5.25 uA, and the fourth calibration did not finish. In calibrations_garbled.txt a half bit reads x.
