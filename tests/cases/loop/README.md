# Loop-gain case

two_pole_series.sp holds loops of known gain (an inverting gain with two poles, 1 kOhm out and 10 kOhm load) for benches/loop_series.ctl and loop_series_pair.ctl: one alone, and a pair whose loads are joined by a resistor that loads only the differential loop. The test fills in ROOT, A0, P1_HZ, P2_HZ and COUPLE_OHM.
