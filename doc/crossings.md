# Kasor at the crossings

This file is written by scripts/crossings_doc.py from the run of `make crossings` (`signoff run crossings/crossings.toml`) on commit f3ff36d. Do not edit it by hand.

The run takes each block's shortest bench to the crossings that the specification's ranges allow beyond the four corners of the lock, and repeats the trim and supply rejection rows over ten mismatch seeds at ss_hot and ff_cold and the detect rows over three. The search's failure fraction under noise is in the model runs (doc/model-runs.md). Its verdict was `SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`.

Rows missed: false_edges_mismatch. Each is on the pending list or mended, as the README says.

| Row | Limit | Unit | tt | ss_hot | ff_cold | ss_cold_high_supply | ff_hot_low_supply | ss_passives_low_hot | ss_passives_low_cold | ff_passives_high_cold | ff_passives_high_hot | 10 samples at ss_hot | 10 samples at ff_cold | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rgc_phase_margin | at least 45 | deg |  |  |  | 75.82 | 80.06 | 90.49 | 90.51 | 73.34 | 74.68 |  |  | met |
| rgc_m1_headroom | reported | V |  |  |  | 0.5194 | 0.5689 | 0.5506 | 0.5407 | 0.5573 | 0.5645 |  |  | reported |
| rgc_sink_headroom | reported | V |  |  |  | 0.6818 | 0.6255 | 0.6332 | 0.6537 | 0.6598 | 0.6372 |  |  | reported |
| rgc_input_resistance | reported | Ohm |  |  |  | 107 | 137.8 | 167 | 145 | 93.47 | 117.9 |  |  | reported |
| gain_stage_bandwidth | at least 200 | MHz |  |  |  | 267.7 | 401.5 | 411.1 | 430.1 | 261.4 | 250.5 |  |  | met |
| gain_stage_phase_margin | at least 45 | deg |  |  |  | 110.4 | 126.3 | 128.6 | 122.4 | 109.3 | 112.8 |  |  | met |
| dac_lsb | at least 0.41, at most 0.585 | uA |  |  |  | 0.4231 | 0.5707 | 0.5786 | 0.5778 | 0.4179 | 0.4156 |  |  | met |
| dac_trim_step | at most 2.5 | % | 1.838 | 1.838 | 1.837 | 1.836 | 1.838 | 1.839 | 1.839 | 1.835 | 1.836 |  |  | met |
| dac_trimmed_lsb | at least 0.4875, at most 0.5125 | uA | 0.4973 | 0.4959 | 0.5019 | 0.5026 | 0.499 | 0.4995 | 0.4989 | 0.4963 | 0.5022 |  |  | met |
| dac_trim_code | at least 3, at most 28 | code | 14 | 5 | 26 | 5 | 26 | 27 | 27 | 5 | 4 |  |  | met |
| limiter_bandwidth | reported | MHz |  |  |  | 520 | 731.6 | 696.9 | 681.1 | 571.4 | 566.7 |  |  | reported |
| buffer_delay | reported | ns |  |  |  | 0.9763 | 0.8443 | 1.052 | 1.136 | 0.8132 | 0.8398 |  |  | reported |
| bias_startup | at least 1 | uA |  |  |  | 15.31 | 27.03 | 27.43 | 21.67 | 15.12 | 19.27 |  |  | met |
| bias_settled_at_reset | at most 0.8 | us |  |  |  | 0 to 0.2053 | 0 | 0 | 0 to 0.2189 | 0 to 0.08629 | 0 |  |  | met |
| residual_offset_mismatch | at most 0.5 | uA |  |  |  |  |  |  |  |  |  | 0.0189 to 0.1811 | 0.0189 to 0.3796 | met |
| threshold_mismatch | at least 4, at most 6 | uA |  |  |  |  |  |  |  |  |  | 4.821 to 5.261 | 4.713 to 5.05 | met |
| threshold_window_low_mismatch | at least 4.5 | uA |  |  |  |  |  |  |  |  |  | 4.719 to 4.973 | 4.774 to 4.992 | met |
| threshold_window_high_mismatch | at most 5.5 | uA |  |  |  |  |  |  |  |  |  | 4.961 to 5.228 | 5.019 to 5.248 | met |
| supply_rejection_mismatch | at most 1 | uA |  |  |  |  |  |  |  |  |  | 0.3856 to 0.5543 | 0.1287 to 0.2052 | met |
| detect_mismatch | at least 10, at most 10 | pulses |  |  |  |  |  |  |  |  |  | 10 | 10 | met |
| false_edges_mismatch | at most 0 | edges |  |  |  |  |  |  |  |  |  | 0 to 1 | 0 | missed |
