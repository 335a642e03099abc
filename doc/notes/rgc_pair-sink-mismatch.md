# Input sinks: offset close to the block budget

## What happened

With input sinks of 36 um2 (W 30 L 1.2 at 0.3 V overdrive), a 16-seed mismatch run with the kit's binned models gave 2.6 uA sigma from the two sinks alone and 3.2 uA for the block, against the 1.7 uA that the offset budget gives this block. The continuous models that the sign-off runs use gave 1.5 uA over 40 seeds for the same sizes, which leaves almost nothing for the rest of the channel.

## Cause

The kit varies voff as well as vth0 between devices (7 and 3.4 mV um for nfet_01v8), so the sink current spreads by about 1% at 36 um2, more than a threshold term alone predicts. The load resistors follow the res_high_po body coefficient of 3.55% um. At 25 um2 each, RD would mismatch by 0.7% per resistor, about 2.7 uA for the pair at 267 uA, so RD needs roughly 200 um2.

## Fix

The sinks are now W 39 L 3 (117 um2) at 0.4 V overdrive, and RD is W 5.73 L 38.4 (220 um2). Over 40 seeds the block bench gives an input-referred sigma of 0.77 uA. The higher overdrive raises the `ib` pin to 0.96 V, and the two sink gates load it with about 1.4 pF.
