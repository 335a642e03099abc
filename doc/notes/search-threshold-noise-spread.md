# Threshold spread from noise in the search's last bits

The model runs (make model-runs) calibrated the model 2048 times at each corner with 400 nA rms of input noise, over offsets across the DAC's range. The residual spread with a sigma of 0.12 to 0.15 uA, and 9% of residuals at tt lay beyond the quarter LSB that the threshold window rows assume. At the extreme corners the LSB already sits within 1.5% of the ends of its window (0.417 uA at ss_hot, 0.576 uA at ff_cold), so the threshold fell under 4 uA in 8.2% of calibrations at ss_hot and 5.8% at ss_cold, and over 6 uA in 5.6% at ff_cold. Each transistor run of the trim bench meets its rows with its own seed, which hides the spread.

The cause is the majority of nine samples. With the noise close to an LSB at the comparator, nine samples leave the last two bits and `half` decided with a spread of about a third of an LSB, and the LSB's corner spread (1.38 from ss to ff) leaves no room for it in the 4 to 6 uA row.

Not mended yet, and listed as open. The ways out are more samples for the last bits within the 1 us calibration (7 spare cycles today, so a faster clock for the sampling or fewer samples on the upper bits), or a narrower LSB spread, for example by trimming the DAC's reference resistor against the bias's own resistor spread.
