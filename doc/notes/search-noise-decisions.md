# Search decisions and input noise

The plan gave bits 2 to 0 a majority of three samples and bits 5 to 3 one sample each. At 400 nA rms of input noise that is too little. Each decision compares the offset with a trial level, and the residual goes over 0.5 uA when a decision errs while the offset lies more than 0.25 uA from that level. That is only 0.6 noise sigma, so a single sample errs there in 27% of cases and a majority of three in 18%. The same holds for the upper bits, since a successive-approximation search can't undo a wrong decision on any bit.

Every bit then took a majority of nine samples, taken 20 to 100 ns after the trial was applied, and with the half cell as a seventh bit the search took 93 cycles. That held while the model's noise was understated (see the note on the model's noise through its poles). With the full 400 nA at the comparator, the model runs of the nine-sample search put 0.24 to 0.44 % of residuals over 0.5 uA, with a sigma of 0.16 to 0.18 uA, and 8.8 to 13.5 % of thresholds outside 4 to 6 uA at ss_hot, ss_cold and ff_cold.

## Both clock edges and longer votes near the null

The search now samples `sign` on the falling clock edge as well as the rising one, so a trial of n cycles votes over 2n - 5 samples, from 15 ns after the trial is applied to 15 ns before its decision edge. Samples 5 ns apart are independent, since the noise is white in 1 ns steps and the channel's poles (256 MHz and up) have forgotten it after a nanosecond or two. The count is odd, so no vote ties.

A wrong decision costs about as much on any bit, as the search ends next to the trial level it got wrong. But the null lies close to a bit's trial level in proportion to how narrow that bit's interval is, so errors come mostly from the half cell and bit 0, less from bit 1, and little from the MSB. The trials are therefore longer toward the end:

| Trial | bit 5 | bit 4 | bit 3 | bit 2 | bit 1 | bit 0 | half |
|---|---|---|---|---|---|---|---|
| Cycles | 7 | 8 | 9 | 11 | 14 | 18 | 23 |
| Samples | 9 | 11 | 13 | 17 | 23 | 31 | 41 |

The settling wait after reset release is gone. The first trial is already applied during reset, and its votes start 15 ns after the search leaves its reset like those of any other trial. The trials take 90 cycles, so cal_done rises on the 97th clock edge after reset release. That is 965.5 ns in the trim bench at tt and leaves 34.5 ns of the 1 us.

With these lengths, the model runs at 400 nA rms put no residual over 0.5 uA in 2048 calibrations at each corner, and the residual's sigma is 0.111 to 0.126 uA. We chose the lengths from an estimate of each vote's binomial error rate over the offsets, at the corners' LSBs. By the same estimate, sharing the 90 cycles evenly would leave the sigma about 8 % higher and a third to a half more thresholds outside their row at ss_hot and ff_cold, while the residuals over 0.5 uA stay under 0.02 % either way.

We did not add a redundant step. It would let the upper bits take fewer samples, but bits 5 to 3 take only 24 of the 90 cycles, and a redundant trial costs its 2.5 cycles of settling and synchroniser delay without helping the last two decisions, where the errors are. It would also part the logic from the static search of the transistor benches, which is plain binary.
