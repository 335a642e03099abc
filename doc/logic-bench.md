# Search logic bench

The offset search `kasor_search` is checked in Icarus by two command benches of signoff/kasor.toml. The `logic` bench runs the search around the channel's real-number model `kasor_model` and compares every calibration with an ideal search that the bench computes itself. The `reset` bench checks that no output of the search is unknown once reset is asserted. Both are started by benches/logic/run.sh, which compiles rtl/kasor_search.sv, model/kasor_model.sv and the bench into the run's own folder, so a fault planted in a copy of the project is simulated as it stands. `make logic` runs both into build/logic and build/reset.

## How the logic bench works

The bench sets the model's DAC transfer itself (LSB 0.484 uA, code zero 26.5, trip at 0 V, OFFSET_A 0), so that the expected codes do not move when the model's defaults are refined. The channel's offset is applied as a steady current at `in`, which the model cannot tell from its own OFFSET_A. We describe each case by its null, the DAC level in codes (code - half/2 - quarter/4) at which the correction cancels the offset. A null at n is an offset of (26.5 - n) x 0.484 uA, so a null of 20.3 is an offset of +3.0 uA and a null of 53.8 is -13.2 uA.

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

## Reset test

The reset bench holds two instances of the search. The cold one sees no clock edge until its first checks, and the warm one is clocked from power-up with rst_n and sign unknown. At every checkpoint each of the four outputs (code, half, quarter, cal_done) that has an X or Z bit adds one to `unknown_outputs`.

| Instance | Sequence | Checkpoints |
|---|---|---|
| cold | rst_n from X to 0, clock stopped, sign X, checked 0.5 ns and 20.5 ns later | 2 |
| cold | clock running with reset held: sign X, Z, 1 and 0 | 24 |
| cold | released with sign X, every cycle through the search and past cal_done | 120 |
| cold | asserted 40 cycles into a new search with sign X, at once and over 8 cycles | 9 |
| warm | rst_n from X to 0 between clock edges, at once and over 128 cycles, sign X | 129 |

The test stops with an error if it made any other number of checkpoints than these 284.

## Results

These figures come from `signoff sim signoff/kasor.toml logic` and `signoff sim signoff/kasor.toml reset`, which run the benches once at tt since no corner bears on them.

| Figure | Value | Limit |
|---|---|---|
| logic.failures | 0 | at most 0 |
| logic.checks | 755 | at least 64 |
| reset.unknown_outputs | 0 | at most 0 |

The planted fault tests/faults/threshold_step_wraps.patch drops the step's saturation. In a patched copy the logic bench missed 17 checks in 11 cases, every one with a searched code of 54 or more.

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
