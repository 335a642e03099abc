# Kasor photodiode receiver channel

Kasor is the receiver channel of one pixel of a direct time-of-flight sensor on SKY130. It takes the current pulse of a photodiode, 10 uA for 4 ns, and gives the time-to-digital converter (TDC) a 1.8 V CMOS edge about 2 ns later. A regulated-cascode input pair with a matched dummy keeps the input fast and turns supply and ground noise into common mode. At power-up the channel runs a successive-approximation search on its own offset with the input dark, and then places its detect threshold 10 DAC steps (5 uA nominal) above the null it found.

The channel is delivered as analog IP: six leaf cells on the PDK's devices, a SPICE hierarchy, the search logic `kasor_search` in synthesisable SystemVerilog, and a real-number model of the channel for the chip's own testbenches (model/README.md).

## Features

- 10 uA, 4 ns pulses detected at every corner with the TDC logic switching beside the channel
- Transimpedance of 71.7 dBOhm and a bandwidth of 255 to 426 MHz with the photodiode model
- Offset cancelled at power-up in 97 clock cycles at 100 MHz by a search whose votes grow toward the null, within a quarter of an LSB in the absence of noise
- Detect threshold 10 LSB above the null, with two hysteresis cells while `detect` is high: 2 LSB at the input and a fast one at the comparator, so a slow or near-threshold pulse gives one edge
- No detect edge before `cal_done`
- Separate quiet ground `vss_pd` for the input devices, bonded beside the photodiode's anode
- 2.5 mA from 1.8 V at typical
- Core (RGC pair and gain stage) drawn in common centroid and simulated from its extracted layout

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | photodiode cathode, through the bond wire; light pulls current out of it. The bond pad's plate over a shield on vss_pd and the ESD clamps to vss and vdd_rgc are inside the IP, mirrored on the dummy input |
| detect | output | CMOS, high while the input current is above the threshold; low until cal_done |
| sign | output | full-swing comparator output, read by the search logic |
| cal_done | input | from the search logic; enables detect and both hysteresis cells |
| code5 .. code0 | input | offset DAC code from the search logic |
| half | input | half-LSB cell, taken from the correction while asserted |
| quarter | input | quarter-LSB cell, taken from the correction while asserted |
| vdd_rgc, vdd_gain, vdd_lim, vdd_aux | supply | RGC pair, gain stage, limiter, and bias with DAC and output buffer |
| vss | ground | on-chip ground |
| vss_pd | ground | quiet ground of the input devices and the dummy's capacitor |

The search logic `kasor_search` has `clk`, `rst_n` (asynchronous assertion, released on a clock edge), `sign`, and the outputs `code[5:0]`, `half`, `quarter` and `cal_done`, which drive the channel's pins of the same names.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, every vdd pin | 1.71 | 1.8 | 1.89 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock of kasor_search | | 100 | | MHz |
| Photodiode capacitance, series resistance | | 500, 50 | | fF, Ohm |
| Bond wire of in and of vss_pd | | 4.3 | | nH |
| Load on detect | | sky130_fd_sc_hd__buf_2 and 40 fF | | |
| Reset hold after the supply passes 1.71 V | 0.8 | | | us |
| Background light change after calibration | see the table below | | | |

## Electrical characteristics

Minimum and maximum are taken over the four corners (tt at 1.8 V and 27 C, ss at 1.71 V and 85 C with the passives high, ff at 1.89 V and -20 C with the passives low, ss at 1.71 V and -20 C with the passives high) and, where the runs hold them, ten mismatch seeds at tt. Typical is tt without mismatch. Every figure comes from transistor-level ngspice runs with the RGC pair and gain stage extracted from their layout (capacitance only) and the other cells from their schematics. The model row compares the real-number model with the transistors.

<!-- electrical table -->
Written by scripts/datasheet.py from the CI run of commit a48ef46 (signoff run signoff/kasor.toml), rgc_pair and gain_stage extracted.

| Parameter | Condition | Min | Typ | Max | Unit | Runs |
|---|---|---|---|---|---|---|
| Transimpedance | gain-stage output, low frequency | 70.2 | 71.68 | 72.97 | dBOhm | 4 corners |
| Bandwidth, -3 dB | photodiode model | 255 | 326.8 | 426.2 | MHz | 4 corners |
| Detect threshold | 10 LSB above the searched null | 3.988 | 4.619 | 5.533 | uA | 4 corners and 10 seeds |
| Residual offset after search | before the threshold step | 0.0189 | 0.2189 | 0.2189 | uA | 4 corners and 10 seeds |
| Offset before trim | at the DAC's zero correction | -2.579 | 0.0211 | 2.821 | uA | 4 corners and 10 seeds |
| DAC LSB | input referred | 0.419 | 0.4838 | 0.5752 | uA | 4 corners and 10 seeds |
| Calibration time | reset release to cal_done, 100 MHz clock | 965.4 | 965.5 | 965.7 | ns | 4 corners and 10 seeds |
| Hysteresis | rising less falling trip, light swept at 1 uA/us | 2.054 | 2.68 | 2.982 | uA | 4 corners |
| Detect edges per pulse | 1.1 and 1.5 times the threshold, ramps up to 30 ns | 1 | 1 | 1 | edges | 4 corners |
| Detect delay | 10 uA, 4 ns pulse, from its start | 1.968 | 2.224 | 2.579 | ns | 4 corners |
| Walk | 10 uA against 100 uA pulses | 0.7108 | 0.7517 | 0.8377 | ns | 4 corners |
| Supply rejection | 20 mV pp tone, 1 to 100 MHz, input referred | 0.1214 | 0.1965 | 0.4485 | uA pp | 4 corners and 10 seeds |
| Input noise at the comparator | estimate from .noise | 177.8 | 223.8 | 257.9 | nA rms | 4 corners |
| Seeded noise at the comparator | injected in the detect runs, measured dark | 397.9 | 398.6 | 399.6 | nA rms | 4 corners |
| Supply current | dark, after calibration | 1.937 | 2.502 | 2.787 | mA | 4 corners |
| RGC phase margin | main and dummy | 63.55 | 71.99 | 85.21 | deg | 4 corners |
| Gain-stage phase margin | differential and common mode | 124.5 | 124.5 | 126 | deg | 4 corners |
| DAC reference phase margin |  | 62.54 | 65.51 | 71.84 | deg | 4 corners |
| Model against transistors | detect delay of the 10 uA pulse | 0.0044 | 0.0128 | 0.0206 | ns | 4 corners |
| Background light rise | after calibration, threshold kept within 4 to 6 uA | 0.0853 | 0.717 |  | uA | 4 corners and 10 seeds |
| Background light fall | after calibration, threshold kept within 4 to 6 uA | 0.104 | 1.04 |  | uA | 4 corners and 10 seeds |
<!-- end of electrical table -->

The input noise is an estimate from .noise, taken at the comparator's input and referred to the input, because ngspice has no noise in a transient. The detect, trim, edge and pulse runs inject a seeded current at the input, sized from the same run's noise transfer so that the channel's own level, and at least 400 nA rms, reaches the comparator; each run measures it there in the dark and fails when it is more than 5% short. The detect threshold's minimum, 3.988 uA at ss_cold, misses the specification's 4 uA: with that noise the search's last code bit went wrong at that corner's seed (see Threshold spread from noise). It is listed as open. The supply current is specified at typical, and the other corners are given for information.

## Timing

| Parameter | Value |
|---|---|
| Calibration, reset release to cal_done | 97 clock cycles (about 966 ns at 100 MHz) |
| Samples of sign per search bit | 9, 11, 13, 17, 23 and 31 for code bits 5 to 0 and 41 for half, on both clock edges; majority decides |
| Reset hold after the supply passes 1.71 V | 0.8 us minimum |
| Detect delay, 10 uA 4 ns pulse | see the electrical table |

The search releases its reset on a clock edge, waits 2 cycles, and then decides seven bits (six code bits and `half`) with the quarter cell on. The bits take 7, 8, 9, 11, 14, 18 and 23 cycles, so that the votes are longest where the trial lies close to the null and the noise decides. Then `quarter` is released, the code steps up by 10 (saturating at 63) and `cal_done` rises and stays high until the next reset.

## Typical characteristics

Each curve below was drawn by scripts/datasheet.py from the run folders of the CI run named in its footer.

![Transimpedance at the gain-stage output against frequency, at each corner](figures/datasheet/transimpedance.png)

![Detect and cal_done at tt, ten 10 uA pulses after calibration](figures/datasheet/detect_waveform.png)

![Threshold with its residual window, and residual offset, over corners and seeds](figures/datasheet/threshold_residual.png)

![Input-referred pickup of 20 mV tones on the supply and on the on-chip ground](figures/datasheet/supply_rejection.png)

![Detect delay against pulse amplitude](figures/datasheet/walk.png)

![Detect delay of the 10 uA pulse, model against transistors](figures/datasheet/model_delay.png)

The core as drawn, rgc_pair and gain_stage:

![rgc_pair](figures/layout_rgc_pair.png) ![gain_stage](figures/layout_gain_stage.png)

## Application notes

### Background light

The channel is DC coupled and calibrated once, after reset. The search nulls whatever DC current is at the input during calibration, so steady background light is cancelled along with the offset, as long as offset and background together stay within the DAC's range (codes 0 to 53, plus and minus 13.25 LSB around the zero-offset null). Background light that changes after calibration moves the threshold one for one. More light lowers the threshold, and less light raises it.

The rows Background light rise and fall in the electrical table give the largest change that keeps the threshold within the specification's 4 to 6 uA, with the residual anywhere in the window the search allows. At typical the channel tolerates a rise of several hundred nA, but at the extreme corners the margin is under 0.1 uA. A chip that sees changing background light should therefore recalibrate (assert `rst_n` for one clock and wait for `cal_done`) whenever the light may have moved, for example once per frame. A calibration takes under 1 us.

### Reset hold

`kasor_search` does not enforce a reset hold. The host must keep `rst_n` low for at least 0.8 us after the supply passes 1.71 V, so that the bias and the DAC's reference have settled before the first trial. The bias's PMOS mirror is cascoded, so the references no longer follow the supply once it has passed 1.71 V: they settle within 0.24 us of 1.71 V on ramps of 1 and 100 us at the four corners (the CI check run of commit a48ef46) and within 0.22 us at the six crossings of the specification's ranges (make crossings on commit 6b3c884).

### Arrays with one shared bias

Every block takes its reference as a current into its own `ib` pin and mirrors it locally, so the bias block of one channel can feed several channels. To share it, each of the bias block's five outputs needs one output leg per channel, so that every channel gets its own current and the lines carry currents rather than gate voltages. Each channel keeps its own offset DAC, with its own reference loop, and its own `kasor_search`, since the offsets of the channels are independent. A reference line that runs past other pixels should be decoupled at the receiving channel to keep one channel's switching out of its neighbours. The array case has not been simulated here, and its bias legs are not drawn.

### Threshold spread from noise

The threshold rows of the electrical table hold the residual within a quarter of an LSB, as the search does without noise. With noise at the comparator the search decides its last bits with some spread, so it votes longest there (9 samples on the MSB, 41 on `half`). The model runs (make model-runs on commit 1ab2b00, recorded in doc/model-runs.md) ran 2048 calibrations at each corner with 400 nA rms of input noise at the comparator and found a residual sigma of 0.108 to 0.128 uA and no residual over 0.5 uA. Because the LSB itself sits near the ends of its window at the extreme corners, the threshold still fell under 4 uA in 4.4% of calibrations at ss_hot and 3.3% at ss_cold, and over 6 uA in 2.1% at ff_cold. At tt every calibration stayed within 4.45 to 5.19 uA. This is listed as open. A chip that needs the threshold row at every calibration can run the calibration twice and keep the code that agrees, or compare the code against the previous frame's.

### Short pulses and overloads

The shapes bench (`make shapes`, outside CI, run on commit 1ab2b00 at tt, ss_hot and ff_cold, with the aggressor running and no injected noise) drives the calibrated channel with trapezoids of 0.2 ns edges, each width (at half height) on a ladder of 1, 1.1, 1.25, 1.5, 1.75, 2, 2.5, 3, 4, 5 and 6 times the corner's static threshold, and with 4 ns overloads each followed 100 ns later by a 10 uA, 4 ns pulse. The smallest charge is the lowest step of the ladder that gave an edge, so it is known to the ladder's step.

| Pulse | tt | ss_hot | ff_cold | Unit |
|---|---|---|---|---|
| Static threshold | 4.86 | 4.17 | 5.80 | uA |
| Smallest charge detected, 1 ns | 9.7 | 10.4 | 8.7 | fC |
| Smallest charge detected, 2 ns | 12.2 | 12.5 | 12.8 | fC |
| Smallest charge detected, 3 ns | 16.0 | 15.6 | 19.1 | fC |
| Smallest charge detected, 4 ns | 21.4 | 18.4 | 25.5 | fC |
| Detect high after a 0.4 pC overload (100 uA, 4 ns) | 6.5 | 7.6 | 5.6 | ns |
| Detect high after a 4 pC overload (1 mA, 4 ns) | 8.6 | 11.0 | 7.2 | ns |
| Detect high after a 12 pC overload (3 mA, 4 ns) | 20.2 | 21.5 | 16.1 | ns |
| Delay of a 10 uA pulse 100 ns after each overload | 2.07 to 2.08 | 2.43 to 2.44 | 1.79 to 1.82 | ns |

Pulses of 3 and 4 ns need little more than the threshold; a 1 ns pulse needs about twice it, since the channel's band of about 330 MHz passes only part of its peak. After an overload of up to 12 pC detect falls within 22 ns, and a 10 uA pulse 100 ns later is detected with the delay of the 10 uA pulse in the electrical table (detect delay), so the dead time after an overload is the time detect stays high.

### Transimpedance on the schematic

The electrical table gives the transimpedance with rgc_pair and gain_stage extracted. On their schematics (`signoff sim signoff/kasor.toml ac --schematic` at each corner, on commit 1ab2b00) it is 71.68 dBOhm at tt, 73.00 at ss_hot, 70.16 at ff_cold and 72.60 at ss_cold, with bandwidths of 346.3, 267.9, 455.0 and 283.3 MHz; against the CI run's extracted figures, the layout takes 4.8 to 6.3% of the bandwidth and moves the transimpedance by under 0.05 dB.

### Using the model

model/kasor_model.sv is a real-number model of the channel for the chip's own testbenches, with the same pins as the channel and the photodiode current as a real in amperes. Its parameters at each corner come from block runs on transistors and are kept as macros in model/kasor_model_corners.svh. It matches the transistors' detect delay of the 10 uA pulse to within the table's figure at every corner. model/README.md gives its equations, an instance for a corner, and what it leaves out (supply and ground pickup, power-up, the limiter's shorter delay at large overdrive).
