# Gain stage layout: resistor halves add contact heads

## What happened

To interleave RL1 with RL2 and RF1 with RF2 (ABBA), each resistor is drawn as two halves in series. LVS sums the halves (2 x 7.34 um for RL, 2 x 12.9 um for RF) and matches, but every half brings its own pair of contact heads. The kit's model gives each head 345.8 Ohm um / (w + 0.156), so RL rises from 1.78 to 1.92 kOhm (+8%) and RF from 6.09 to 6.37 kOhm (+4.5%).

We ran block_gain_stage at tt on the schematic and on the extracted layout:

| Figure | Schematic | Layout |
|---|---|---|
| outp and outn | 1.199 V | 1.160 V |
| Transimpedance at 1 MHz | 71.64 dBOhm | 72.11 dBOhm |
| Bandwidth | 358 MHz | 313 MHz |
| Supply current | 0.663 mA | 0.653 mA |
| Differential loop phase margin | 113.5 deg | 115.3 deg |

The outputs drop by 39 mV because of the heads, and the higher RF narrows the band by about 4.5%. The rest of the bandwidth loss is wiring: 8.4 fF lies between inp and outp (about 3 fF of it is Magic's fringe between the plates of the MIM), which adds 13% to the 62 fF of CF.

## Open

If the limiter needs the outputs at 1.2 V, either the schematic sizes RL and RF as two halves each, or the resistors are drawn unsplit, side by side with dummies, at the cost of their common centroid.
