# Extra detect edges on slow and near-threshold crossings

The edge bench sends pulses of 1.1 and 1.5 times the threshold and pulses with 10 to 30 ns ramps through the channel, with the aggressor running and the injected noise. On the channel with only the DAC's hysteresis (4 LSB at the gain stage's input), 4 of 15 pulses at tt and 9 of 15 at ff_cold gave more than one rising edge of detect: a runt of 0.1 to 0.5 ns just after the first rise, or a second rise 0.3 to 1 ns after detect fell.

Saving the chain's nodes around one of these edges at ff_cold showed what moves the decision. In the dark, 88% of the power at the gain stage's output lay between 1.3 and 2 GHz (6.6 mV rms, about 1.7 uA referred by the low-frequency gain), and the limiter passed it with a gain of 15. It is the analog supplies ringing against the on-chip ground at the package's 1 nH and 10 pF resonance (9 to 15 mV rms on vdd_gain, vdd_lim, vdd_aux and vdd_rgc), which reaches the RGC outputs as a difference because the main input sees the photodiode through its bond wire while the dummy sees its on-chip model. The deep n-well's junction from vdd_rgc to vss_pd carries vdd_rgc's ringing into vss_pd and doubles it. The DAC's hysteresis acts only after the chain's delay of about 2 ns, too late for a disturbance of that period.

We tried a fast hysteresis alone first: 20 to 40 uA steered out of one side of the limiter's first stage while `hold` is high, with `hold` taken from the buffer's first stage through a NOR gate. It halved the extra edges but left runts, for three reasons. The NOR on the slow first-stage node switched well after the inverter that drives sign, the switch's gate kicked mid_n against the hysteresis at both edges, and the 1.5 GHz swing at the comparator's input (about 0.2 V at the limiter's output) reversed the decision faster than the hysteresis could settle through the first stage's RC.

The fix has four parts. `hold` is now the NOR of the full-swing node `fall` and the inverse of cal_done, one gate after the inverters. The steering switches are minimum width with a dummy switch on mid_n driven by `hold_b`, which cancels the gate's kick. While `hold` is high a 10 uA sink also pulls the buffer's first stage down, so that stage snaps at once. Differential MIM capacitors of 50 fF across the limiter's first stage and 100 fF across its outputs cut the 1.5 GHz content at the comparator by about three, while the transimpedance and the gain stage's bandwidth rows do not move. The DAC's hysteresis is cut to 2 LSB, so the whole hysteresis (2.5 to 2.9 uA) leaves the falling trip 1.6 uA or more above the null at every corner. The edge bench now counts one edge for every pulse at all four corners.

The band limit slows the chain by about 0.4 ns (detect delay 2.23 ns at tt, from 1.79 ns) and raises the walk from 0.57 to 0.75 ns at tt, inside its 1 ns. The channel's own noise at the comparator fell from 334 to 224 nA at tt, since the limiter no longer passes the gain stage's noise above 1 GHz.
