# Threshold spread from noise in the search's last bits

The model runs (make model-runs) calibrate the model 2048 times at each corner with 400 nA rms of noise at the comparator, over offsets across the DAC's range. With the search deciding every bit by a majority of nine samples, the residual spread with a sigma of 0.16 to 0.18 uA. At the extreme corners the LSB already sits within 1.5% of the ends of its window (0.417 uA at ss_hot, 0.576 uA at ff_cold), so the threshold fell under 4 uA in 13.5% of calibrations at ss_hot and 11.0% at ss_cold, and over 6 uA in 8.8% at ff_cold. Each transistor run of the trim bench meets its rows with its own seed, which hides the spread.

The cause is the noise in the last decisions. A threshold leaves the row at ss_hot when the residual lies more than 0.41 LSB below the null, which takes a wrong decision on bit 0 or the half cell with the null only 0.16 LSB or more from the trial level. With the noise close to an LSB, that is a sixth of a noise sigma.

The search now votes on both clock edges, with 31 samples on bit 0 and 41 on the half cell (see the note on search decisions and input noise). The residual's sigma fell to 0.111 to 0.126 uA, and the thresholds outside 4 to 6 uA to 6.98% at ss_hot, 4.88% at ss_cold and 2.29% at ff_cold, with none at tt.

That is still open, and more samples can't close it inside the 1 us. Even 41 samples leave the half cell decided with an error of about a fifth of an LSB at the slow corners. The way out is a narrower LSB spread, by trimming the DAC's reference resistor against the bias's own resistor spread, so that 10 LSB sits nearer 5 uA at every corner.
