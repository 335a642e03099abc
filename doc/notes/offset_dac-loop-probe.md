# offset_dac: probe point in the reference loop

## What happened

The reference loop closes inside offset_dac (x, the OTA input MI2, pg, the pass pair MPA and MPB, back to x), and a cell can hold no ideal source, so the loop bench had no place for a series injection. The margin had only been measured on a hand-edited copy of the netlist.

## Fix

RS (res_high_po, W 2.85 L 0.5, 0.2 kOhm) sits between x and the gate of MI2, on its own net `sense`. This is the one branch that the whole loop passes through. The Miller path through CC and RZ returns to x ahead of RS. benches/loop.sp drives 1 uA across RS and injects at `sense`, as it does across RG in the RGC (see the note on the booster loop probe). The pole of RS with the MI2 gate is above 20 GHz. Against an ideal series source at the MI2 gate in a copy of the netlist, the loop gain agrees to 1e-11 dB and degrees.

The 1 uA through RS lifts x by 0.2 mV over `sense`, so the LSB in the loop bench is about 0.01 % high. Nothing else sees it.

Loop bench (benches/loop.sp), schematic:

| Corner | dac_pm_deg | dac_fu_mhz |
|---|---|---|
| tt | 65.5 | 5.4 |
| ss_hot | 68.4 | 4.1 |
| ff_cold | 62.5 | 7.2 |
| ss_cold | 71.9 | 4.4 |

Over the crossings (fast and hot at 1.71 V, slow with passives low and fast with passives high, each at -20 and 85 C) the margin is 59.3 to 69.5 degrees.
