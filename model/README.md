# Kasor real-number model

kasor_model.sv describes the channel from the photodiode current to `sign` and `detect` in a few lines of real arithmetic, so that logic and system benches can run the channel in Icarus in place of ngspice. The input current, with its noise, is compared with the channel's trip and the DAC's correction:

    error = in + noise - OFFSET_A - k LSB_A (code - half/2 - quarter/4 - CODE_ZERO) + k HYSTERESIS_A detect

The DAC's reference takes TRIM_BASE fixed diode units and one more for each step of the static `trim` code, so its unit current, and with it the LSB and the DAC's hysteresis cell, scale as

    k = (TRIM_BASE + TRIM_REF) / (TRIM_BASE + trim)

LSB_A and HYSTERESIS_A are given at trim = TRIM_REF (16), where k is 1, and a higher code lowers the LSB. With TRIM_BASE of 53, one code moves the LSB by 1.2 to 1.8 %, and the 32 codes span 0.82 to 1.30 times the LSB at TRIM_REF. The offset, the fast hysteresis at the comparator and CODE_ZERO do not scale.

ZT_OHM times the error passes two one-pole filters (POLE1_HZ, POLE2_HZ) to the comparator, which flips at TRIP_V (0 V, since the offset is already referred to the input), lowered by ZT_OHM x FAST_HYSTERESIS_A while `detect` is high. `sign` follows the comparator after DELAY_NS, the delay of the limiter and output buffer, and `detect` is `sign` gated by `cal_done`. Light is positive, so `sign` rises as the light grows, and a higher code needs more light to trip.

| Port | Direction | Description |
|---|---|---|
| in | input, real | photodiode current in amperes, light positive |
| trim[4:0] | input | static trim of the DAC's reference, trim4 to trim0; an unknown code counts as TRIM_REF |
| code[5:0], half, quarter | input | DAC setting from the search logic |
| cal_done | input | enables `detect` and, through it, the hysteresis cell |
| sign | output | comparator output after the limiter and buffer delay |
| detect | output | `sign` gated by `cal_done` |

## Parameters at each corner

The model bench takes every parameter from block runs on transistors at its corner. These values are from the run recorded in doc/model-runs.md, and model/kasor_model_corners.svh holds them as macros.

| Parameter | Meaning | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| ZT_OHM | transimpedance at the gain-stage output (Ohm) | 3838 | 4449 | 3236 | 4241 |
| POLE1_HZ | -3 dB frequency of the chain (MHz) | 327 | 255 | 426 | 269 |
| POLE2_HZ | higher poles, lumped (MHz) | 727 | 582 | 875 | 633 |
| OFFSET_A | trip with no correction (uA) | -0.002 | -0.001 | -0.002 | -0.003 |
| LSB_A | DAC step, input referred, at trim code 16 (uA) | 0.484 | 0.418 | 0.575 | 0.420 |
| KASOR_MODEL_TRIM | trim code from the tester's procedure | 14 | 5 | 27 | 5 |
| HYSTERESIS_A | trip lowered at the gain stage's input while detect is high (uA) | 0.97 | 0.84 | 1.15 | 0.84 |
| FAST_HYSTERESIS_A | trip lowered at the comparator while detect is high, input referred (uA) | 1.71 | 1.71 | 1.83 | 1.21 |
| DELAY_NS | limiter and buffer (ns) | 1.44 | 1.79 | 1.17 | 1.81 |
| NOISE_A | input noise at the comparator, rms (nA) | 400 | 400 | 400 | 400 |

CODE_ZERO stays at 26.5, the code of no correction with half and quarter off. TRIM_BASE (53) and TRIM_REF (16) set the trim's scale, and the corner values hold at trim 16. SEED picks the noise sequence, and NOISE_STEP_NS (1 ns) is how often it is redrawn. STEP_NS is the filters' time step, 10 ps by default.

NOISE_A is the rms at the comparator's input (`gain_out`) divided by ZT_OHM, not the rms of the draws. Noise held for 1 ns loses part of its power in the two poles (its rms falls to 0.67 of the draws at ss_hot and 0.78 at ff_cold), so the model computes that variance gain once, from the step response at STEP_NS summed over each 1 ns hold and averaged over the place in the hold, and scales every draw up by it. model/noise_tb.sv measures the rms at `gain_out` over 10 us, and the unit tests hold it within 3 % of NOISE_A with each corner's poles at both filter steps.

## Using it in a bench

Compile with the corner macros on the include path, for example `iverilog -g2012 -I model model/kasor_model.sv rtl/kasor_search.sv my_tb.sv`, and pick a corner in the instance:

```systemverilog
`include "kasor_model_corners.svh"

kasor_model #(`KASOR_MODEL_SS_HOT, .NOISE_A(`KASOR_MODEL_NOISE_A_SS_HOT), .SEED(3)) channel (
    .in(photo_current), .trim(5'(`KASOR_MODEL_TRIM_SS_HOT)), .code(code), .half(half), .quarter(quarter),
    .cal_done(cal_done), .sign(sign), .detect(detect)
);
```

`KASOR_MODEL_TRIM_<CORNER>` is the trim code that the tester's procedure chose on the transistors at that corner (the model bench's trim_code), so the instance runs at the LSB that a trimmed part has there. Without NOISE_A the model is noiseless. The noise is white and redrawn every 1 ns, as the transistor benches inject it, at the channel's own level from .noise but never under 400 nA rms. The corner values carry no mismatch, so OFFSET_A is near zero there. To study a trimmed offset, set OFFSET_A or add a steady current to `in`. A bench that only runs the search can raise STEP_NS to 0.05 ns, since the logic samples `sign` every 5 ns. The calibration runs do so to keep to minutes.

## Where the parameters come from

`signoff sim signoff/kasor.toml model --corner C` runs scripts/model.py, which simulates the blocks through the corner's models and netlists:

- Trim: the tester's procedure of the trim bench, at 27 C and 1.8 V on the corner's process and passives, gives the trim code (trim_code), which the parameter file keeps as KASOR_MODEL_TRIM.
- Trips by operating points: the limiter is balanced at codes 17, 27 and 37 with half on and cal_done low, at the trim register's reset code 16 (TRIM_REF). The trip at code 27 is OFFSET_A, and the slope between 17 and 37 is LSB_A. The trips at codes 17 and 37 again at the tester's code give the trimmed LSB on the transistors (trimmed_lsb_ua), printed beside the model's LSB scaled to that code (model_trimmed_lsb_ua).
- Hysteresis: with 5 uA over the trip at code 27, the gain stage's output with cal_done high (detect high) less its output with cal_done low, over the DC transimpedance, is HYSTERESIS_A. The light is then swept up through the trip and back down at 1 uA/us with cal_done high; the rising less the falling trip, less HYSTERESIS_A, is FAST_HYSTERESIS_A, the part that acts at the comparator.
- Small signal at the trip: the AC response to the gain-stage output with the photodiode model and the limiter as load. ZT_OHM is its value at 1 MHz and POLE1_HZ its -3 dB frequency. The higher poles (bond wire, RGC input, limiter input) are lumped into POLE2_HZ, whose time constant makes up the rest of the low-frequency group delay. No pair of real poles with that -3 dB frequency gives as much group delay at any corner, so this keeps the bandwidth and the delay of a slow edge.
- Limiter and buffer alone, on the bias block and loaded as in the channel: their input steps from the dark level at the threshold code to the 10 uA level, with the pulse's 0.5 ns edge shaped by the two poles. DELAY_NS is the time from the limiter's input crossing its own trip to `detect` at half the supply.
- NOISE_A: the noise bench's estimate at the comparator, with the 400 nA floor.

The bench then runs the model in Icarus, at the tester's trim code, with the 10 uA, 4 ns pulse at the threshold code of its own static search, and the whole channel on transistors, trimmed alike, with the same pulse at the code that the channel's static search finds. No parameter is taken from that channel run. It prints both delays, from the pulse's start to `detect` at half the supply, and their difference, which the specification holds to 0.3 ns.

`make model-runs` reruns the bench at every corner, then runs the search logic around the model over offsets and noise seeds. It rewrites doc/model-runs.md and model/kasor_model_corners.svh, and keeps the tracking section of doc/model-runs.md. `make track-runs` runs the search's background tracking around the model (model/track_tb.sv) at every corner's macros as they stand in model/kasor_model_corners.svh, over ramps of background light from 0.1 to 1 uA/us, and rewrites only that section.

## What the model leaves out

- The DAC is a straight line through codes 17 and 37, with exact half and quarter cells. Its DNL, its MSB step and its settling after a code change are not modelled.
- The trim is an ideal ratio of diode units. The trim pins, their steps and the reference's own spread over the trim code are not from block runs.
- The drawn cells. The block runs simulate offset_dac, limiter, output_buffer, bias and supply_damper from their schematics. Against the channel with every cell extracted the corner macros' detect delay falls 0.26 to 0.39 ns short, over the specification's 0.3 ns at ss_hot and ss_cold (the datasheet, Using the model).
- DELAY_NS holds for the 10 uA pulse. The limiter's shorter delay at large overdrive (the walk row) is not modelled, and the transfer never limits, so a 100 uA pulse stays linear.
- The correction and the hysteresis pass both poles, while on chip they enter at the gain stage's input. This moves a code change by a fraction of a nanosecond.
- Supplies, ground, the package and the aggressor are ideal. Supply rejection and ground pickup are absent.
- Power-up is not modelled. The model is settled from time zero, so the reset hold is up to the bench.
- The noise is white in 1 ns steps. The .noise spectrum and flicker noise are not reproduced.
- Held noise through the poles is not stationary. Its rms varies by about 10 % either way over the 1 ns hold, and NOISE_A is the average. The search samples `sign` at a fixed place in the hold, set by DELAY_NS, where the rms lies between NOISE_A (ss_cold) and 11 % above it (tt).
