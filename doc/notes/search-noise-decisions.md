# Search decisions and input noise

The plan gave bits 2 to 0 a majority of three samples and bits 5 to 3 one sample each. At 400 nA rms of input noise that is too little. Each decision compares the offset with a trial level, and the residual goes over 0.5 uA when a decision errs while the offset lies more than 0.25 uA from that level. That is only 0.6 noise sigma, so a single sample errs there in 27% of cases and a majority of three in 18%. The same holds for the upper bits, since a successive-approximation search can't undo a wrong decision on any bit.

Every bit now takes a majority of nine samples, taken 20 to 100 ns after the trial is applied. At 0.25 uA from a trial level that errs in about 6% of cases, and at 0.4 uA in under 1%. Calibration takes 87 cycles (870 ns) instead of 43, inside the 1 us allowed, and the detect bench's pulses moved to 2.5 us so that 600 ns of dark still follow cal_done.

With the seventh bit (the half cell, decided after the six code bits) the search takes 93 cycles, 930 ns, after the settling wait after reset release was cut from 8 cycles to 2. The code that the logic applies during reset is already the first trial, so the longer wait bought nothing.
