# Search logic bench

The offset search `kasor_search` is checked in Icarus by two command benches of signoff/kasor.toml. The `logic` bench runs the search and its background tracking around the channel's real-number model `kasor_model`, and compares every calibration and every tracking window with a reference that the bench computes itself. The `reset` bench checks that no output of the search is unknown once reset is asserted. Both are started by benches/logic/run.sh, which compiles rtl/kasor_search.sv, model/kasor_model.sv and the bench into the run's own folder, so a fault planted in a copy of the project is simulated as it stands. `make logic` runs both into build/logic and build/reset.

## How the logic bench works

The bench sets the model's DAC transfer itself (LSB 0.484 uA, code zero 26.5, trip at 0 V, OFFSET_A 0, trim at 16), so that the expected codes do not move when the model's defaults are refined. The channel's offset is applied as a steady current at `in`, which the model cannot tell from its own OFFSET_A. We describe each case by its null, the DAC level in codes (code - half/2 - quarter/4) at which the correction cancels the offset. A null at n is an offset of (26.5 - n) x 0.484 uA, so a null of 20.3 is an offset of +3.0 uA and a null of 53.8 is -13.2 uA.

The reference is the ideal search over that transfer. Its comparator reads high while the trial level lies below the null, and it decides the six code bits MSB first with half and quarter on, then half with quarter on. The code and half that the search latched (read on the last cycle with quarter asserted) must equal the reference, and after the step the code must be that plus 10, saturating at 63. Where the null lies inside the DAC's range (-0.75 to 63.25), the residual with quarter off, (code - half/2 - null) x LSB, must lie within a quarter LSB. Where the step does not saturate, the trip after calibration must also lie within a quarter LSB of 10 LSB. For example, a null of 20.3 ends at code 21 with half asserted, a residual of +0.097 uA, and code 31 after the step.

Every calibration is also checked for the following:

- cal_done rises on the 97th rising clock edge after rst_n is released, and within 100 (the specification's 1 us).
- quarter is off afterwards, and no output moves for 20 cycles.
- No output is unknown at any falling clock edge from reset onward.
- detect has no rising edge before cal_done, on either model.
- In the dark after calibration, detect is high only where the reference trip after the step lies below zero (nulls above 63).

Every wait is bounded at 200 cycles and a time-out counts as a miss. A watchdog stops the run with an error at 200 us, and since the figures are printed last, a run cut short prints none. A failing case prints a `miss` line for each check that it missed, and the run ends with the list of failing cases, `checks = N` and `failures = N`.

## Cases

| Case | Nulls (codes) | Sign into the search | What it shows |
|---|---|---|---|
| null_at_N | -6.0, -0.9 | clean model | below the range, the search ends at code 0 with half asserted and steps to 10 |
| null_at_N | -0.5 to 53.2 (22 nulls) | clean model | residual and threshold windows across the range, including nulls 0.2 and 0.8 LSB above codes 0, 7, 15, 29 and 38 |
| null_at_N | 53.8, 55.3, 58.6, 62.2, 62.8, 63.1 | clean model | the threshold step saturates at 63, with the residual still within a quarter LSB |
| null_at_N | 63.6, 70.0 | clean model | above the range, the search ends at code 63 and detect is high in the dark |
| sign_x, sign_z | 20.3, 44.4 | X, Z throughout | an unknown sign reads as 0: code 0, half asserted, code 10 after the step, no unknown output |
| sign_x_near_balance_N | 20.3, 44.6 | clean model, X wherever the trial lies within half an LSB of the null | the reference reads high only below the null less half an LSB |
| votes_first_and_last, votes_first_and_last_inverted | 26.5 | driven by the bench, sample by sample | a wanted 1 is high on the first samples and the last one, a wanted 0 on the others |
| votes_middle, votes_middle_inverted | 26.5 | driven by the bench, sample by sample | a wanted 1 is high on the last samples, a wanted 0 on the first |
| votes_first_majority, votes_first_majority_inverted | 26.5 | driven by the bench, sample by sample | a wanted 1 is high on the first samples, a wanted 0 on the last |
| votes_falling_edges, votes_falling_edges_inverted | 26.5 | driven by the bench, sample by sample | a wanted 1 is high on the falling-edge samples, a wanted 0 on the rising-edge ones |
| votes_all_high, votes_all_low | 26.5 | driven by the bench, sample by sample | every sample of every trial high, or every one low |
| noisy_null_at_N | 3.7, 11.3, 18.9, 26.5, 33.2, 40.6, 47.4, 52.9 | model with 400 nA rms of noise at the comparator, seed 13 | residual within the specification's 0.5 uA, and the step from the latched code |
| reset_mid_search | 20.3, then 44.4 | clean model | reset 40 cycles after release |
| reset_in_half_decision | 7.8, then 33.6 | clean model | reset 84 cycles after release, while half is decided |
| reset_after_cal_done | 12.6, then 58.6 | clean model | reset 120 cycles after release, after cal_done |
| reset_in_settle | 62.8, then 0.8 | clean model | reset 3 cycles after release, in the first trial before its first sample |
| light_through_search | 67.8 (20 uA of light) | clean model | detect rises exactly once, when cal_done does |
| zero_offset, zero_offset pulses | 26.5 | clean model | a 10 uA pulse of 4 ns gives one detect edge, a 3 uA pulse none |

The reset cases assert rst_n between clock edges and check the reset values (code 32, half, quarter, cal_done low) 1 ns later and again after 5 clocks with reset held. The offset is then moved to the second null and a whole new search must match the reference for it.

The noisy model redraws its noise every 1 ns, scaled so that its rms at the comparator is 400 nA, and each case prints the code it latched beside the noiseless reference. With seed 13, two of the eight cases (nulls 33.2 and 47.4) latch a different code and half than the noiseless search, so the noise reaches the decisions. Their residuals spread to 0.19 uA, against 0.10 uA for the same nulls without noise.

## Tracking

Once cal_done is reached, every assertion of `track` opens one window in which the null moves by one step toward balance. `track` passes a two-flop synchroniser, and a window is timed from the first rising clock edge that samples it high (edge 1). The window takes 20 cycles (200 ns) from edge 1 to the edge that raises cal_done, which is its worst case as well (TRACK_WINDOW_CYCLES in rtl/kasor_search.sv), and cal_done is low for the 18 cycles from edge 3. `track` must stay high until cal_done is back. A `track` that is already high when the search ends opens a window at once. cal_done still rises on the 97th edge after reset release and the window opens on the next edge, so cal_done is high for one cycle in between.

| Edges | code, half, quarter | cal_done |
|---|---|---|
| 1 and 2 | threshold of the null | 1 |
| 3 to 17 | the null | 0 |
| 18 to 20 | threshold of the moved null | 0 |
| 21 on | threshold of the moved null | 1 |

The vote is decided on edge 16, and the moved null is registered on edge 17, a cycle ahead of the code, which keeps the step and its saturation out of the path into the code. The DAC then has 30 ns at the new threshold before cal_done enables detect.

The null is a level L = 4 code - 2 half - quarter in quarter LSBs, held between -3 (code 0 with both cells on) and 252 (code 63), and the threshold is L + 40. Both round up to a code, and the cells take the rest, so a level of 99 is code 25 with the quarter cell on, and its threshold 139 is code 35 with the quarter cell on. The threshold code saturates at 63 with the cells of its level, as the search's step does. After calibration L is 4 code - 2 half of the searched setting, so the first window returns to the code that the search left.

The vote takes the 21 samples of `sign` at the falling edges after edges 4 to 14 and at the rising edges 5 to 14, as a trial of 13 cycles of the search would. The majority moves the null up (light above the trip) or down. The step is one of six ranks, 1, 2, 4, 8, 8 and 12 quarters, chosen from the rank of the last step and the vote, counted as its dissenting samples:

| Vote | Next rank |
|---|---|
| the first window after calibration, or a majority against the last step | 0 |
| 7 to 14 highs (near balance) | two lower, at least 0 |
| unanimous | one higher, at most 5 |
| one dissenting sample | the same |
| 2 to 6 dissenting samples | one lower, at least 0 |

A unanimous vote means the null lies more than about a noise sigma from balance, so the step grows while the light keeps moving and stays at a quarter LSB near balance. The two ranks of 8 quarters keep a 2 uA step (16 quarters) from reaching 12 before it is covered. If `track` falls before cal_done is back, the search puts back the threshold of the old null and cal_done on the edge where it sees `track` low, and the null, the rank and the direction stay as they were. Note that when this happens before edge 18, the code rises by 10 LSB on the same edge that enables detect, so the DAC settles with detect enabled.

The bench drives `track` 3 ns before edge 1 and keeps it high for 24 edges of a 30-cycle period, unless a case lets it fall early. It samples `sign` on the same edges as the search and computes the vote, the step law and the expected setting itself. For every window it checks the following:

- code, half, quarter and cal_done after every edge of the period, against the table above,
- cal_done low from edge 3 and back on edge 21 (20 cycles from edge 1, at most 20), or back on the edge two after `track` is first sampled low,
- detect low, on both models, at every edge where cal_done is expected low, and no rising edge of detect while the window is open,
- no unknown output.

The balance is the null with the background light included, 4 (n + background / LSB) quarters for a case's null n. A step case must come within a quarter LSB (one quarter) of balance by its 8th window and overshoot it by at most 8 quarters without noise or 4 quarters with the model's noise. Without noise every vote is unanimous up to balance, so the fourth step of 8 quarters overshoots a 2 uA step by 6.3 quarters before the steps shrink. A ramp case moves the background by 2 LSB a window for 10 windows and then holds it. Over its last three ramp windows the null must stay within 24 quarters of balance, because the first windows of a ramp are the catch-up from rest and a reversal on the ramp restarts the step from a quarter LSB. After the last window every case must lie within a quarter LSB of balance, or half an LSB with noise.

| Case | Null (codes) | Sign into the search | What it shows |
|---|---|---|---|
| track_step_up, track_step_down | 20.3, 33.6 | clean model | 2 windows at rest, then 2 uA of background more or less and 12 windows |
| track_ramp_up, track_ramp_down | 15.2, 38.2 | clean model | 2 LSB of background a window, up or down, for 10 windows, then 10 windows at rest |
| track_saturates_top | 55.3 | clean model | 6 uA more background puts balance at 67.7, and the null stops at 252 (code 63) |
| track_saturates_bottom | -5.4 with 3 uA of background at calibration | clean model | the background goes, balance falls to -5.4, and the null stops at -3 (code 0 with both cells on) |
| track_during_search | 44.4 | clean model | `track` high from before reset release: cal_done on the 97th edge as always, the search as the reference, and a window from the next edge, then two more after 1 uA of background |
| reset_during_tracking | 12.6, then 47.6 | clean model | reset 9 edges into a window, then a new calibration and three windows from a fresh reference |
| track_falls_early | 26.5 with 1.2 uA of background | clean model | `track` sampled low from edge 2, 6, 14, 15, 16, 17, 18 and 19 gives no step, from edge 20 a whole window |
| track_votes | 26.5 | driven by the bench, sample by sample | 20 windows whose votes have 0, 1, 7, 10, 11, 13, 14, 15, 19, 20 and 21 highs, so that every row of the step law is taken at least once, with the rank after each window checked against a list as well |
| noisy_track_step_up, noisy_track_step_down | 26.5, 29.8 | model with 400 nA rms, seed 13 | as the step cases, with the noise |
| noisy_track_ramp_up | 15.2 | model with 400 nA rms, seed 13 | as the ramp cases, with the noise |
| noisy_track_at_rest | 33.2 | model with 400 nA rms, seed 13 | 16 windows at rest, the null within half an LSB of balance at each |

In track_votes the first track_highs of the vote's 21 samples read high, and every edge of the window outside the samples reads against the majority, as in the vote cases of the search.

Each step and ramp case prints the null and its distance from balance after every window. With seed 13 both noisy 2 uA steps come within a quarter LSB of balance in the 5th window, with overshoots of 1.5 and 0.7 quarters, and at rest the null stays between 131 and 134 quarters for a balance of 132.8. The clean steps take 7 and 8 windows, for the overshoot above.

Each of the following copies of the tracking fails at least one tracking case:

| Copy | Tracking cases missed |
|---|---|
| the window one cycle longer, or the vote one cycle shorter | 14, 14 |
| `track` through one synchroniser flop | 14 |
| a second window while `track` stays high | 14 |
| the first window after calibration not taken as a reversal | 10 |
| the step kept at a reversal | 8 |
| the null wrapping at the ends of the range, or the threshold code past 63 | 2, 1 |
| the step taken when `track` falls while the DAC settles | 1 |
| the near-balance band at 8 to 13 highs, or a vote near balance one rank lower | 1, 2 |
| the step grown on one dissenting sample | 1 |
| the majority at 10 highs | 4 |
| the largest step at 15 quarters | 3 |

## Reset test

The reset bench holds two instances of the search. The cold one sees no clock edge until its first checks, and the warm one is clocked from power-up with rst_n and sign unknown. At every checkpoint each of the four outputs (code, half, quarter, cal_done) that has an X or Z bit adds one to `unknown_outputs`. Like `sign`, `track` counts as high only when it is a clean 1.

| Instance | Sequence | Checkpoints |
|---|---|---|
| cold | rst_n from X to 0, clock stopped, sign and track X, checked 0.5 ns and 20.5 ns later | 2 |
| cold | clock running with reset held: sign and track X, Z, 1 and 0 | 24 |
| cold | released with sign and track X, every cycle through the search and past cal_done | 120 |
| cold | sign X with track 1 (a window), Z and 0, every cycle | 50 |
| cold | asserted 8 cycles into a window, at once and over 8 cycles with track X | 17 |
| cold | asserted 40 cycles into a new search with sign X, at once and over 8 cycles | 9 |
| warm | rst_n from X to 0 between clock edges, at once and over 128 cycles, sign and track X | 129 |

The test stops with an error if it made any other number of checkpoints than these 351.

## Results

These figures come from `signoff sim signoff/kasor.toml logic` and `signoff sim signoff/kasor.toml reset`, which run the benches once at tt since no corner bears on them.

| Figure | Value | Limit |
|---|---|---|
| logic.failures | 0 | at most 0 |
| logic.checks | 1738 | at least 64 |
| reset.unknown_outputs | 0 | at most 0 |

The planted fault tests/faults/threshold_step_wraps.patch drops the step's saturation. In a patched copy the logic bench missed 20 checks in 12 cases, every one with a searched code of 54 or more, track_saturates_top among them.

## Majority cases

Without noise every sample of a trial agrees, so the model's cases cannot tell a majority from one taken a sample short. The vote cases drive `sign` themselves, on both clock edges. The first trial, held from reset, counts as applied on the 2nd rising clock edge after `rst_n` is released, when the search leaves its own reset, and each further trial is applied when the one before has run its cycles (7, 8, 9, 11, 14, 18 and 23 for code bits 5 to 0 and half). A trial of n cycles votes over 2n - 5 samples (9, 11, 13, 17, 23, 31 and 41), which are `sign` at the falling edge after the trial's 1st rising edge, then at every rising and falling edge up to the falling edge after its (n - 2)th. The bench sets `sign` 2.5 ns before each edge. A wanted 1 gets the least majority, n - 2 highs, and a wanted 0 one high fewer, placed by the case's pattern. Every edge of the trial outside its samples reads the opposite of the wanted bit.

Each of the following copies of the search fails at least two vote cases:

| Copy | Vote cases missed |
|---|---|
| a bit kept on one high more, or one fewer | 8 |
| the decision edge's own falling-edge sample left out | 6 |
| the decision edge's own rising-edge sample left out | 2 |
| the first falling-edge or rising-edge sample one edge early | 8 |
| the first falling-edge sample one edge late | 6 |
| the first rising-edge sample one edge late | 4 |
| one synchroniser flop on the falling or rising edge | 6, 4 |
| the falling-edge or rising-edge samples ignored | 9, 6 |
| bits 1 and 0 one cycle shorter and longer | 8 |

Icarus 13 misreads `$isunknown` of a concatenation, so the benches test the XOR of the bits instead.
