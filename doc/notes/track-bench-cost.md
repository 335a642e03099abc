# Tracking bench: its cost in CI

The tracking bench (scripts/track.py) runs the search, a 2 uA step of background light and five tracking windows of 200 ns a microsecond apart, then ten 10 uA pulses, co-simulated with the logic for about 6 us. Its first version ran the aggressor (the TDC logic's 64 inverters on the bench clock) through the whole run with steps of at most 50 ps, as the detect bench does. At tt it met every row (trim code 14, 17 quarters tracked, threshold 5.08 uA over the background, 10 hits, no false edge), but the transient took 13.7 minutes, which four corners could not fit beside the rest of CI within its 110 CPU-minutes.

Cause: the aggressor's edges every 5 ns and its package ringing set the time step everywhere, about 100 s of CPU a microsecond whatever the largest step, against 38 to 44 s for the clock and the logic alone.

Fix: the aggressor runs in bursts of the bench clock through each window, where the logic votes at the null and the ringing could move its decisions, and is off elsewhere; between windows the run takes steps of up to 200 ps. The calibration and the pulses meet the aggressor in the detect and trim benches, which keep it throughout. The injected noise is as in detect, sized and measured at the comparator in the same run. The bench then took 4.6 minutes at tt and 5.2 at ss_cold (with other runs sharing the machine) and met every row at both. KLU was not taken: with the co-simulated logic it stopped the detect bench at ss_cold with a time step too small (see the note on the co-simulation's time steps).
