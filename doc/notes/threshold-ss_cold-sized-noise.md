# Threshold under 4 uA at ss_cold once the injected noise reaches the comparator in full

**Failing case.** The trim bench at ss_cold (seed of the corner run, commit a48ef46) searched code 26 with half off where the static null is code 27 with half on. The residual was -0.219 uA and the threshold 10 LSB above it 3.988 uA, under the threshold row's 4 uA. The CI run of commit 1147686, with the noise understated, met the row at ss_cold with 4.181 uA.

**Cause.** The injected noise is now sized so that 400 nA rms reaches the comparator, where before about 287 nA did. Code bit 0 is decided with the trial 0.2 LSB (0.085 uA) from the null at ss_cold; with 400 nA rms a single sample is wrong with a probability of about 0.42, and a majority of 31 samples is still wrong in roughly one calibration in six. The half bit cannot take back a wrong code bit, so the residual ends near half an LSB. The LSB at ss_cold (0.420 uA) puts 10 LSB only 0.20 uA above the row's low end, so a residual below -0.2 uA misses it. The model runs with the same noise and votes give 3.27% of calibrations under 4 uA at ss_cold and 4.44% at ss_hot (doc/model-runs.md); this run drew one of them.

**Status.** Not mended in this design: the threshold row at ss_cold is on the pending list with its figure. The fixes at hand are a redundant trial after bit 0 that can step the code back by one, or the trim of the DAC's reference that centres the LSB, so that 10 LSB sits mid-row at every corner. The LSB is not recentred here.
