# Mismatch samples that differed between two decks of one run

## What happened

In the first CI run on the extracted core, eight of the ten mismatch samples at tt missed the residual row, with residuals up to 4.0 uA and thresholds down to 0.79 uA. In every failing sample the logic's transient search had latched a code several steps away from the static search of the same sample (code 22 against 30 in sample 7), while the nominal run agreed.

## Cause

The trim bench runs three decks for each sample: the noise run, the search as the logic runs it, and the static sweeps. ngspice hands out the mismatch draws in the order of the instances. The ESD clamps on `in` and the aggressor's inverters, both kit devices with mismatch, had been placed ahead of the channel, and in a different order in the transient deck (aggressor first) than in the static one (clamps first). So the channel's devices drew other values in each deck, and the search and the sweeps saw two different parts.

## Fix

The channel is now the first instance of every deck (benches/front.spi places it first, and the transient deck includes that file before the package and its aggressor), so its devices take the same draws in each. The latched and static codes of the ten samples now agree within one step of the half cell, and the residuals are 0.02 to 0.14 uA.
