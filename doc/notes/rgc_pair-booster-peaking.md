# RGC booster: low phase margin and peaking at the input

## What happened

The first sizing had a long, wide booster (MB at W 16 L 1) with RB of 14 kOhm at about 30 uA, and M1 at W 10. At tt the booster loop had 14 dB of loop gain and only 41 degrees of phase margin. Rinp was 74 Ohm, the transimpedance peaked by 2.6 dB near 0.9 GHz, and the 10 uA pulse overshot by about 14%.

## Cause

MB at L 1 put about 80 fF of gate capacitance on `in`, and the 14 kOhm load put the booster pole near 0.5 GHz, close to the pole at `in`. Above the booster pole the input impedance rises from Rinp toward 1/gm1, so the input looked like an inductor of some tens of nH and resonated with the photodiode's 500 fF. Degenerating the booster cut the loop gain and raised the margin to about 60 degrees, but the peaking stayed because the booster was still slow.

## Fix

MB is now W 8 L 0.5 and RB is 6.2 kOhm at 51 uA, so the booster is fast and its gain is about 3.8. At tt the loop has 86 degrees at 1.1 GHz, Rinp is 122 Ohm, and the transimpedance has no peaking and 1.29 GHz of bandwidth, for 0.64 mA in the pair. The margin stays above 80 degrees at every corner.
