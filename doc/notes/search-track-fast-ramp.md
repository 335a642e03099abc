# Threshold on a fast ramp of background

`make track-runs` moves the background light as a triangle between 0 and 20 uA with a tracking window every microsecond (doc/model-runs.md). At tt the threshold above the background stays within 4 to 6 uA at 0.1 uA/us. At 1 uA/us it spans 0.70 to 9.01 uA and lies outside 4 to 6 uA in about half of the samples, and at ss_hot and ss_cold rising light takes it down to -0.18 and 0.06 uA, where detect would fire on the background alone.

Three things add up. The vote carries only the sign, so the null follows a ramp at the lag where the votes turn unanimous, about a noise sigma (0.4 uA). Between windows the light moves on by the ramp, 1 uA at 1 uA/us, while the null stands. And each reversal, at a turn of the light or when a catch-up overshoots, restarts the step from a quarter LSB, so the null falls a further 2 to 3 uA behind before the step has grown past the ramp again. At the LSB of ss_hot the largest step, 12 quarters, is 1.25 uA, which leaves little to catch up with at 1 uA/us.

This is open. The lag, the swing between windows and the catch-up all scale with the time between windows, so a record at 0.25 uA/us with a window every microsecond stands for 1 uA/us with a window every 0.25 us, which the 20-cycle window allows. Even at rest, the LSB of ss_hot, ss_cold and ff_cold puts the threshold outside 4 to 6 uA part of the time, as after calibration, and the trim of the DAC's reference is meant to close that.

With the trim (make model-runs and make track-runs on an earlier commit of the trim's work, not kept in the history, each corner at its tester's trim code), the threshold at rest stayed within 4 to 6 uA at every corner, and the largest ramp that kept every sample of every record in the row was 0.2 uA/us at tt, ss_hot and ss_cold and 0.1 uA/us at ff_cold.

With the channel's band at the comparator widened and its supplies damped, the model's poles moved, and the runs were made again (make model-runs on commit 36765c1 and make track-runs on commit def0fc3): the largest ramp is now 0.1 uA/us at every corner. At 0.2 uA/us one direction of light at each corner leaves 0.06 to 0.45% of its samples outside the row (down to 3.88 uA in rising light at ff_cold, up to 6.09 uA in falling light at ss_hot), at 0.3 uA/us 0.3 to 2.5% lie outside, and at 1 uA/us 40 to 55%. This stays open, on the pending list: a ramp faster than 0.1 uA/us needs windows more often than every microsecond, or a vote that carries how far from balance the null lies.
