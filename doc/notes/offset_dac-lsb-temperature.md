# offset_dac: LSB falling with temperature

The DAC's unit comes from the pass pair MPA and MPB, which carry VBE / R2 plus five eighths of ib_dac (MK), and MCO copies one half of that into the diode units MND. VBE / R2 falls with temperature and ib_dac rises, so the ratio of R2 to the MK share sets the temperature coefficient.

## What happened

The first cut chose R2 (121 k) for a flat unit against the block bench's ib_dac, an ideal PTAT voltage over a res_high_po. The bias block's beta multiplier does not make that current. From -20 to 85 C its ib_dac rises by 28 %, where PTAT over the resistor would rise by 34 %, and over the resistor corners it moves as about R^-1.25 (+22 % at res low, -15 % at res high) instead of 1/R. With the bias cell feeding it, the first cut's LSB fell from 0.428 uA at ss_cold to 0.414 uA at ss_hot, while the block bench with its ideal source showed a fall of only 0.6 %.

## Fix

The block bench now takes ib_dac from the bias cell. R2 went up to 149 k (W 0.69, L 316), which cuts the falling part until it matches the bias's smaller rise, and MND went from 25 to 23 units to bring the step back up. At tt the LSB is 0.4827, 0.4830 and 0.4815 uA at -20, 27 and 85 C.

## Centring

The threshold is 10 LSB plus a residual within a quarter LSB, so the 4 to 6 uA row holds while the LSB stays within 0.410 to 0.585 uA, a ratio of 1.427. What is left after the fix is the resistor's spread with the bias's steeper share in it, a ratio of 1.38 from the lowest to the highest LSB over the corners and crossings. With 0.50 uA at tt, ff_cold would come out near 0.595 uA and take the threshold over 6 uA. We therefore put the typical LSB at 0.483 uA, which leaves 1.8 % to the top of the range and 1.4 % to the bottom. Mismatch is only run at tt, where both limits are 17 % or more away. With the trim, 0.483 uA is the LSB at code 16, and a trimmed part sits within 1 % of 0.5 uA (see the note on the trim).

R2's width matters here. The kit moves the poly width with the transistor corner (0.011 um wider at ss, narrower at ff), which works against the sheet resistance at the corners and with it at the crossings. At W 0.69 the extremes of the corners and of the crossings come out nearly equal.

Block bench (benches/blocks/offset_dac.sp), schematic:

| Corner | Process | Supply | Temperature | R and C | lsb_ua |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 0.4830 |
| ss_hot | ss | 1.71 V | 85 C | high | 0.4162 |
| ff_cold | ff | 1.89 V | -20 C | low | 0.5752 |
| ss_cold | ss | 1.71 V | -20 C | high | 0.4184 |
| ff_hot_lv | ff | 1.71 V | 85 C | low | 0.5700 |
| ss_low_cold | ss | 1.71 V | -20 C | low | 0.5745 |
| ss_low_hot | ss | 1.71 V | 85 C | low | 0.5750 |
| ff_high_cold | ff | 1.89 V | -20 C | high | 0.4203 |
| ff_high_hot | ff | 1.89 V | 85 C | high | 0.4326 |

Slow and cold at 1.71 V is the ss_cold corner itself.
