# Kasor at the crossings

This file is written by scripts/crossings_doc.py from the run of `make crossings` (`signoff run crossings/crossings.toml`) on commit 86b3347. Do not edit it by hand.

The run takes each block's shortest bench to the crossings that the specification's ranges allow beyond the four corners of the lock, repeats the trim, supply rejection and detect rows over ten mismatch seeds at ss_hot and ff_cold, and runs the search over 30 noise seeds at tt. Its verdict was `SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`.

The search left a residual over 0.5 uA in 0 of 30 noise seeds (0.0%).

Rows missed: bias_settled_at_reset, threshold_mismatch, threshold_window_high_mismatch. Each is on the pending list or mended, as the README says.

Rows that gave no value in this run, and so are not in the table: rgc_saturation, rgc_sink_saturation.

| Row | Limit | Unit | tt | ss_hot | ff_cold | ss_cold_high_supply | ff_hot_low_supply | ss_passives_low_hot | ss_passives_low_cold | ff_passives_high_cold | ff_passives_high_hot | 10 samples at ss_hot | 10 samples at ff_cold | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rgc_phase_margin | at least 45 | deg |  |  |  | 76.68 | 80.05 | 90.48 | 90.5 | 74.36 | 75.53 |  |  | met |
| rgc_input_resistance | reported | Ohm |  |  |  | 107 | 137.8 | 167 | 145 | 93.47 | 117.9 |  |  | reported |
| gain_stage_bandwidth | at least 200 | MHz |  |  |  | 267.7 | 401.5 | 411.1 | 430.1 | 261.4 | 250.5 |  |  | met |
| gain_stage_phase_margin | at least 45 | deg |  |  |  | 110.4 | 126.3 | 128.6 | 122.4 | 109.3 | 112.8 |  |  | met |
| dac_lsb | at least 0.41, at most 0.585 | uA |  |  |  | 0.4239 | 0.57 | 0.575 | 0.5745 | 0.4203 | 0.4326 |  |  | met |
| limiter_bandwidth | reported | MHz |  |  |  | 520.9 | 733 | 698.4 | 682.3 | 572.3 | 567.9 |  |  | reported |
| buffer_delay | reported | ns |  |  |  | 0.9246 | 0.7991 | 0.9927 | 1.076 | 0.773 | 0.7968 |  |  | reported |
| bias_startup | at least 1 | uA |  |  |  | 15.42 | 27.11 | 27.26 | 21.49 | 15.38 | 20.58 |  |  | met |
| bias_settled_at_reset | at most 0.8 | us |  |  |  | 0 to 0.1681 | 0 | 0 | 0 to 0.1907 | 0 to 0.05477 | 0.08661 to 7.894 |  |  | missed |
| residual_offset_mismatch | at most 0.5 | uA |  |  |  |  |  |  |  |  |  | 0.0189 to 0.1811 | 0.0189 to 0.2189 | met |
| threshold_mismatch | at least 4, at most 6 | uA |  |  |  |  |  |  |  |  |  | 4.113 to 4.421 | 5.476 to 6.025 | missed |
| threshold_window_low_mismatch | at least 4 | uA |  |  |  |  |  |  |  |  |  | 4.001 to 4.135 | 5.516 to 5.737 | met |
| threshold_window_high_mismatch | at most 6 | uA |  |  |  |  |  |  |  |  |  | 4.206 to 4.347 | 5.798 to 6.031 | missed |
| supply_rejection_mismatch | at most 1 | uA |  |  |  |  |  |  |  |  |  | 0.3527 to 0.5483 | 0.2007 to 0.3064 | met |
| detect_mismatch | at least 10, at most 10 | pulses |  |  |  |  |  |  |  |  |  | 10 | 10 | met |
| false_edges_mismatch | at most 0 | edges |  |  |  |  |  |  |  |  |  | 0 | 0 | met |
| residual_noise_seeds | at most 0.5 | uA | 0.0211 to 0.2189 |  |  |  |  |  |  |  |  |  |  | met |
