# Kasor photodiode receiver channel

Kasor is the receiver channel of one pixel of a direct time-of-flight sensor on SKY130. It takes the current pulse of a photodiode, 10 uA for 4 ns, and gives the time-to-digital converter (TDC) a 1.8 V CMOS edge about 2 ns later. A regulated-cascode input pair with a matched dummy keeps the input fast and turns supply and ground noise into common mode. At power-up the channel runs a successive-approximation search on its own offset with the input dark, and then places its detect threshold 10 DAC steps (5 uA nominal) above the null it found. A five-bit trim of the DAC's unit, set once at production test, takes out the resistor's process spread from that step, and short tracking windows between laser shots keep the null under the background light as it changes.

The channel is delivered as analog IP: seven leaf cells on the PDK's devices, a SPICE hierarchy, the search logic `kasor_search` in synthesisable SystemVerilog, and a real-number model of the channel for the chip's own testbenches (model/README.md).

## Features

- 10 uA, 4 ns pulses detected at every corner with the TDC logic switching beside the channel
- Transimpedance of 71.7 dBOhm and a bandwidth of 257 to 429 MHz at the gain stage's output and 223 to 366 MHz at the comparator's input with the photodiode model (CI check run of commit 0ea283b)
- Offset cancelled at power-up in 97 clock cycles at 100 MHz by a search whose votes grow toward the null, within a quarter of an LSB in the absence of noise
- Threshold trimmed at production test: a five-bit trim of the DAC's unit in steps of under 1.9%, chosen at 27 C against a 5.0 uA reference current, holds the threshold window within 4.5 to 5.5 uA at every corner
- Background tracking: each assertion of `track` between laser shots moves the null one step toward the background light in 20 clock cycles, with `detect` held low
- Detect threshold 10 LSB above the null, with two hysteresis cells while `detect` is high: 2 LSB at the input and a fast one at the comparator, so a slow or near-threshold pulse gives one edge
- No detect edge before `cal_done`
- Separate quiet ground `vss_pd` for the input devices, bonded beside the photodiode's anode, with their deep n-well fed through 20 kOhm so that the supply's ringing stays out of it
- A damper of 10 Ohm and 10 pF on each analog supply inside the IP, against the package's 1 nH and 10 pF resonance
- 2.5 mA from 1.8 V at typical
- Every cell drawn in Magic with matched rows, common-centroid arrays and dummies, with a LEF abstract of each; the core (RGC pair and gain stage) is simulated from its extracted layout and the other cells from their schematics; with every cell extracted (signoff sim on commit cede757, outside CI) the detect delay came out up to 0.4 ns longer, outside the table's delay and walk rows and the model's 0.3 ns at the slow corners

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
| trim4 .. trim0 | input | trim of the DAC's unit, set once at production test from the chip's registers; LSB = LSB(0) x 53 / (53 + trim), code 16, the middle of the range, is the reset value |
| vdd_rgc, vdd_gain, vdd_lim, vdd_aux | supply | RGC pair, gain stage, limiter, and bias with DAC and output buffer |
| vss | ground | on-chip ground |
| vss_pd | ground | quiet ground of the input devices and the dummy's capacitor |

The search logic `kasor_search` has `clk`, `rst_n` (asynchronous assertion, released on a clock edge), `sign`, `track` (high for a tracking window between laser shots, low otherwise), and the outputs `code[5:0]`, `half`, `quarter` and `cal_done`, which drive the channel's pins of the same names.

## Layout

The cells are delivered as GDS and LEF abstracts (build/layout/, from `make layout`), each with its ports on metal in the top cell. The sizes below are the LEF abstracts' boxes, which take in the wells and implants. The channel's area is that of its cells, before the routing between them.

| Cell | Size (um) | Area (um2) | Instances |
|---|---|---|---|
| rgc_pair | 83.4 x 78.3 | 6537 | 1 |
| gain_stage | 40.4 x 65.7 | 2655 | 1 |
| offset_dac | 270.9 x 189.4 | 51305 | 1 |
| limiter | 35.8 x 38.2 | 1366 | 1 |
| output_buffer | 21.1 x 31.0 | 654 | 1 |
| bias | 63.5 x 51.4 | 3259 | 1 |
| supply_damper | 45.1 x 51.2 | 2311 | 4 |
| channel, cells only | | 75021 | |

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
Written by scripts/datasheet.py from the CI run of commit 0ea283b (signoff run signoff/kasor.toml), rgc_pair and gain_stage extracted.

| Parameter | Condition | Min | Typ | Max | Unit | Runs |
|---|---|---|---|---|---|---|
| Transimpedance | gain-stage output, low frequency | 70.2 | 71.68 | 72.97 | dBOhm | 4 corners |
| Bandwidth, -3 dB | photodiode model, gain-stage output | 256.7 | 328.9 | 428.9 | MHz | 4 corners |
| Bandwidth at the comparator, -3 dB | photodiode model, lim_p less lim_n | 223.1 | 282.9 | 365.8 | MHz | 4 corners |
| Trim code | chosen at 27 C and 1.8 V, trip nearest 5.0 uA | 5 | 14 | 27 |  | 4 corners and 10 seeds |
| Trip at the tester | 10 LSB above a noiseless null, 27 C, chosen trim | 4.946 | 4.978 | 5.03 | uA | 4 corners and 10 seeds |
| DAC LSB before trim | reset trim code 16, input referred | 0.4183 | 0.4836 | 0.5745 | uA | 4 corners |
| Threshold step before trim | 10 LSB at the reset trim code 16 | 4.183 | 4.836 | 5.745 | uA | 4 corners |
| DAC LSB after trim | at the tester's trim code, input referred | 0.486 | 0.5 | 0.506 | uA | 4 corners and 10 seeds |
| Detect threshold | 10 LSB above the searched null, trimmed | 4.761 | 5.021 | 5.281 | uA | 4 corners and 10 seeds |
| Threshold window low | 10 LSB less a quarter LSB, trimmed | 4.739 | 4.875 | 4.934 | uA | 4 corners and 10 seeds |
| Threshold window high | 10 LSB plus a quarter LSB, trimmed | 4.982 | 5.125 | 5.187 | uA | 4 corners and 10 seeds |
| Residual offset after search | before the threshold step | 0.0189 | 0.0211 | 0.2589 | uA | 4 corners and 10 seeds |
| Offset before calibration | at the DAC's zero correction | -2.369 | 0.0211 | 0.7639 | uA | 4 corners and 10 seeds |
| Calibration time | reset release to cal_done, 100 MHz clock, worst phase | 970.3 | 970.3 | 970.5 | ns | 4 corners |
| Threshold after tracking | 2 uA background step, five 200 ns windows 1 us apart | 5.041 | 5.081 | 5.121 | uA | 4 corners |
| Pulses detected after tracking | ten 10 uA, 4 ns pulses over the background | 10 | 10 | 10 | pulses | 4 corners |
| Hysteresis | rising less falling trip, light swept at 1 uA/us | 2.053 | 2.672 | 2.977 | uA | 4 corners |
| Detect edges per pulse | 1.1 and 1.5 times the threshold, ramps up to 30 ns | 1 | 1 | 1 | edges | 4 corners |
| Detect delay | 10 uA, 4 ns pulse, 0.5 ns edges, from its start; trim code 16; five cells from schematics | 1.698 | 1.851 | 2.113 | ns | 4 corners |
| Walk | 10 uA against 100 uA pulses, 0.5 ns edges; trim code 16; five cells from schematics | 0.5359 | 0.5649 | 0.6199 | ns | 4 corners |
| Supply rejection | 20 mV pp tone, 1 to 100 MHz, input referred | 0.1309 | 0.1987 | 0.4494 | uA pp | 4 corners and 10 seeds |
| Input noise at the comparator | estimate from .noise | 270.7 | 335.4 | 367 | nA rms | 4 corners |
| Seeded noise at the comparator | injected in the detect runs, measured dark | 412.9 | 413.6 | 413.7 | nA rms | 4 corners |
| Supply current | dark, after calibration | 1.948 | 2.513 | 2.8 | mA | 4 corners |
| RGC phase margin | main and dummy | 63.9 | 72.14 | 85.24 | deg | 4 corners |
| Gain-stage phase margin | differential and common mode | 124.2 | 124.2 | 125.5 | deg | 4 corners |
| DAC reference phase margin |  | 59.12 | 61.79 | 67.88 | deg | 4 corners |
| Model against transistors | detect delay of the 10 uA pulse, tester's trim code; five cells from schematics | 0.0006 | 0.0006 | 0.0064 | ns | 4 corners |
| Background light rise | after calibration without tracking, threshold kept within 4 to 6 uA | 0.739 | 0.875 |  | uA | 4 corners and 10 seeds |
| Background light fall | after calibration without tracking, threshold kept within 4 to 6 uA | 0.813 | 0.875 |  | uA | 4 corners and 10 seeds |
<!-- end of electrical table -->

The input noise is an estimate from .noise, taken at the comparator's input and referred to the input, because ngspice has no noise in a transient. The detect, trim, edge, pulse and tracking runs inject a seeded current at the input, sized from the same run's noise transfer so that the channel's own level, and at least 400 nA rms, reaches the comparator with 2% to spare; each run measures it there in the dark, scales the source up and measures again where a seed's draws read under the target, and fails when it is still more than 5% short. Every run of the table was judged at or above its target.

The trim rows come from the trim bench, which chooses the trim code as a production tester would (see Trim at production test) and then runs the search and the threshold at the corner's own temperature and supply with that code; the rows DAC LSB before trim and Threshold step before trim are the model bench's, at the trim register's reset code. The detect, edge, pulse and walk runs keep the reset code 16, and the tracking runs use the tester's code. The supply current is specified at typical, and the other corners are given for information. At the tester's trim code the delay is longer at the slow corners, up to 2.209 ns at ss_cold in the model bench's transistor runs (make model-runs on commit 36765c1). With all seven cells extracted (every cell given its layout key, capacitance only, as signoff/core.toml extracts them; `signoff sim` of the walk and model benches on commit cede757, outside CI) the walk bench gave a 10 uA delay of 2.126, 2.405, 1.936 and 2.498 ns and a walk of 0.614, 0.680, 0.594 and 0.575 ns at tt, ss_hot, ff_cold and ss_cold: outside the Detect delay row at tt, ss_hot and ss_cold and the Walk row at ss_hot. These rows are not yet the figures of the drawn channel (signoff/pending, channel_benches_extracted).

## Timing

| Parameter | Value |
|---|---|
| Calibration, reset release to cal_done | 97 clock cycles after the first clock edge that sees the release (970.3 ns at 100 MHz at the worst phase, release just after an edge) |
| Samples of sign per search bit | 9, 11, 13, 17, 23 and 31 for code bits 5 to 0 and 41 for half, on both clock edges; majority decides |
| Reset hold after the supply passes 1.71 V | 0.8 us minimum |
| Tracking window, first clock edge that samples track high to cal_done | 20 clock cycles (200 ns at 100 MHz), of which 13 vote on 21 samples of sign |
| track high, for a window that moves the null | at least 20 clock cycles; once per window, whatever longer |
| Detect delay, 10 uA 4 ns pulse | see the electrical table |

The search releases its reset on a clock edge, waits 2 cycles, and then decides seven bits (six code bits and `half`) with the quarter cell on. The bits take 7, 8, 9, 11, 14, 18 and 23 cycles, so that the votes are longest where the trial lies close to the null and the noise decides. Then `quarter` is released, the code steps up by 10 (saturating at 63) and `cal_done` rises and stays high until the next reset or tracking window.

A tracking window opens on the first clock edge that samples `track` high after its two-flop synchroniser, that is two edges after `track` rises. `cal_done` falls there, which holds `detect` low and takes both hysteresis cells off, and the code returns to the null with the quarter cell on, as in the search's trials. Thirteen cycles vote on 21 samples of `sign` on both clock edges, one cycle moves the null by a step toward balance, and the remaining four set the threshold above the new null and let the DAC settle before `cal_done` rises on the 20th edge. The step is a quarter LSB after calibration and after each reversal of direction, and grows to 2, 4, 8, 8 and at most 12 quarter LSB while the votes stay unanimous, so a step of background light of 2 uA is followed in five windows. A window that `track` ends early puts the old threshold back at once without a step, and one assertion of `track` moves the null once however long it lasts. While `track` stays low the search and its reset behave as without it.

## Typical characteristics

Each curve below was drawn by scripts/datasheet.py from the run folders of the CI run named in its footer.

![Transimpedance at the gain-stage output against frequency, at each corner](figures/datasheet/transimpedance.png)

![Detect and cal_done at tt, ten 10 uA pulses after calibration](figures/datasheet/detect_waveform.png)

![Trimmed threshold with its residual window (dashed: the window rows, 4.5 to 5.5 uA), and residual offset, over corners and seeds](figures/datasheet/threshold_residual.png)

![Input-referred pickup of 20 mV tones on the supply and on the on-chip ground](figures/datasheet/supply_rejection.png)

![Detect delay against pulse amplitude](figures/datasheet/walk.png)

![Detect delay of the 10 uA pulse, model against transistors](figures/datasheet/model_delay.png)

The core as drawn, rgc_pair and gain_stage:

![rgc_pair](figures/layout_rgc_pair.png) ![gain_stage](figures/layout_gain_stage.png)

## Application notes

### Trim at production test

The DAC's LSB comes from a VBE across a res_high_po, so before trim it follows the resistor's process spread (the rows DAC LSB before trim and Threshold step before trim). The trim pins `trim4..trim0` scale the LSB by 53 / (53 + trim), and the code is chosen once per part at production test and held in the chip's registers:

1. Hold the die at 27 C with every supply at 1.8 V, `cal_done` low and the input dark.
2. At a trial trim code, find the null by bisection on `sign` over the six code bits and then the half cell, with the quarter cell on, as the search does but from the tester's own code registers and without the channel's noise averaged in a vote (the tester may average `sign` itself). Step the code 10 above the null, saturating at 63.
3. Apply the reference current of 5.0 uA at `in` and read `sign`. A high `sign` means the trip lies below 5.0 uA, so the next trial code is lower; a low one, higher. Bisect the trim code over 0 to 31 this way to the first code whose trip lies below 5.0 uA.
4. At that code and the one below it, measure the trip (the input current that brings the limiter to balance) and keep the code whose trip lies nearer 5.0 uA. One code moves the trip by 1.2 to 1.9%, so the kept trip lies within about 0.05 uA of 5.0 uA.

The trim bench of the sign-off does the same on the transistors at each corner's process and passives (rows Trim code and Trip at the tester), then runs the search and the threshold at the corner's own temperature and supply with that code. The trim code must never be left at 0, which gives the largest LSB (1.30 times the LSB at code 16).

| Threshold | Before trim (code 16) | After trim (tester's code) |
|---|---|---|
| DAC LSB over the corners | 0.418 to 0.575 uA | 0.497 to 0.500 uA |
| Threshold over the corners | 3.988 to 5.533 uA | 4.790 to 5.021 uA |
| Threshold over ten seeds at tt | 4.641 to 5.101 uA | 4.761 to 5.281 uA |
| Residual window (10 LSB less and plus a quarter LSB), corners and seeds | 4.085 to 5.896 uA | 4.739 to 5.187 uA |
| Trim code chosen | | 5 to 27 over the corners, 11 to 16 over the seeds |

The before-trim column is the CI check run of commit a48ef46, whose channel had the LSB of trim code 16 and no trim pins, except its LSB row, which is the model bench's at code 16 in the CI check run of commit 0ea283b; the after-trim column is the CI check run of commit 0ea283b. Over the corners the trimmed threshold still moves by its residual and by the LSB's drift from 27 C to the corner's temperature and supply, under 2%.

### Background light

The channel is DC coupled. The search nulls whatever DC current is at the input during calibration, so steady background light is cancelled along with the offset, as long as offset and background together stay within the DAC's range (codes 0 to 53, plus and minus 13.25 LSB around the zero-offset null). Background light that changes after calibration moves the threshold one for one: more light lowers it, and less light raises it. Without tracking, the rows Background light rise and fall in the electrical table give the largest change that keeps the threshold within the specification's 4 to 6 uA.

With tracking, the chip asserts `track` between laser shots, for at least 20 clock cycles each time, while no return is expected; `detect` is low through each window. Each window moves the null one step, a quarter LSB after a reversal and up to 12 quarters while the light keeps moving one way, so a window every microsecond follows a step of 2 uA within five windows (rows Threshold after tracking and Pulses detected after tracking). A ramp of light is followed with a lag of about a noise sigma plus the ramp's change between windows. With a window every microsecond, the model runs (make track-runs on commit def0fc3, doc/model-runs.md: 100 us records of a triangle of light between 0 and 20 uA, four noise seeds a corner) keep the threshold within 4 to 6 uA at every sample up to 0.1 uA/us at every corner; at 0.2 uA/us up to 0.45% of the samples of one direction of light lie outside, at 0.3 uA/us up to 2.5%, and at 1 uA/us about half. The tracked rate scales with the window rate, so a chip that sees faster changes asserts `track` more often than every microsecond, which the 20-cycle window allows.

### Reset hold

`kasor_search` does not enforce a reset hold. The host must keep `rst_n` low for at least 0.8 us after the supply passes 1.71 V, so that the bias and the DAC's reference have settled before the first trial. The bias's PMOS mirror is cascoded, so the references no longer follow the supply once it has passed 1.71 V: they settle within 0.24 us of 1.71 V on ramps of 1 and 100 us at the four corners (the CI check run of commit 6c34c94) and within 0.22 us at the six crossings of the specification's ranges (make crossings on commit f3ff36d).

### Arrays with one shared bias

Every block takes its reference as a current into its own `ib` pin and mirrors it locally, so the bias block of one channel can feed several channels. To share it, each of the bias block's five outputs needs one output leg per channel, so that every channel gets its own current and the lines carry currents rather than gate voltages. Each channel keeps its own offset DAC, with its own reference loop, and its own `kasor_search`, since the offsets of the channels are independent. A reference line that runs past other pixels should be decoupled at the receiving channel to keep one channel's switching out of its neighbours. The array case has not been simulated here, and its bias legs are not drawn.

### Threshold spread from noise

The window rows of the electrical table hold the residual within a quarter of an LSB, as the search does without noise. With noise at the comparator the search decides its last bits with some spread, so it votes longest there (9 samples on the MSB, 41 on `half`). The model runs (make model-runs on commit 36765c1, recorded in doc/model-runs.md) ran 2048 calibrations at each corner, at that corner's trim code, with 400 nA rms of input noise at the comparator, and found a residual sigma of 0.114 to 0.121 uA, no residual over 0.5 uA, and every threshold within 4.56 to 5.39 uA: none outside the specification's 4 to 6 uA at any corner. Before the trim the same runs (commit 1ab2b00) put 3.3 to 4.4% of calibrations under 4 uA at ss_cold and ss_hot and 2.1% over 6 uA at ff_cold.

### Short pulses and overloads

The shapes bench (`make shapes`, outside CI, run on commit 36765c1 at tt, ss_hot and ff_cold, with the aggressor running and no injected noise) drives the calibrated channel with trapezoids of 0.2 ns edges, each width (at half height) on a ladder of 1, 1.1, 1.25, 1.5, 1.75, 2, 2.5, 3, 4, 5 and 6 times the corner's static threshold, and with 4 ns overloads each followed 100 ns later by a 10 uA, 4 ns pulse. The smallest charge is the lowest step of the ladder that gave an edge, so it is known to the ladder's step.

| Pulse | tt | ss_hot | ff_cold | Unit |
|---|---|---|---|---|
| Static threshold | 4.84 | 4.17 | 5.82 | uA |
| Smallest charge detected, 1 ns | 7.3 | 7.3 | 8.7 | fC |
| Smallest charge detected, 2 ns | 10.7 | 10.4 | 12.8 | fC |
| Smallest charge detected, 3 ns | 16.0 | 13.8 | 19.2 | fC |
| Smallest charge detected, 4 ns | 21.3 | 18.4 | 25.6 | fC |
| Detect high after a 0.4 pC overload (100 uA, 4 ns) | 6.1 | 7.1 | 5.4 | ns |
| Detect high after a 4 pC overload (1 mA, 4 ns) | 8.2 | 10.0 | 6.9 | ns |
| Detect high after a 12 pC overload (3 mA, 4 ns) | 17.5 | 18.6 | 14.0 | ns |
| Delay of a 10 uA pulse 100 ns after each overload | 1.66 to 1.68 | 1.91 to 1.92 | 1.50 to 1.51 | ns |

Pulses of 3 and 4 ns need little more than the threshold, and a 1 ns pulse needs about one and a half times it, since the channel's band at the comparator (223 to 366 MHz) passes only part of its peak. After an overload of up to 12 pC detect falls within 19 ns, and a 10 uA pulse 100 ns later is detected with the delay of the 10 uA pulse in the electrical table (detect delay), so the dead time after an overload is the time detect stays high.

The same bench on commit 93c355a, whose limiter carried capacitors across both stages as a band limit (156 MHz at the comparator at ss_hot), needed 9.7, 10.4 and 8.7 fC for 1 ns and 12.2, 12.5 and 12.8 fC for 2 ns at tt, ss_hot and ff_cold, and delayed the 10 uA pulse by 2.07, 2.43 and 1.79 ns. The walk bench (`signoff sim signoff/kasor.toml walk` at the four corners) gave 0.71 to 0.84 ns of walk on that commit and 0.54 to 0.62 ns in the CI check run of commit 9f0158d.

### Transimpedance on the schematic

The electrical table gives the transimpedance with rgc_pair and gain_stage extracted. On their schematics (`signoff sim signoff/kasor.toml ac --schematic` at each corner, on commit d0e5fa0, whose cells are those of the CI check run of commit 0ea283b) it is 71.68 dBOhm at tt, 73.00 at ss_hot, 70.16 at ff_cold and 72.60 at ss_cold, with bandwidths of 348.4, 269.6, 457.5 and 285.0 MHz at the gain stage's output and 297.1, 232.8, 386.4 and 244.9 MHz at the comparator's input; against the CI run's extracted figures, the layout takes 4.8 to 6.2% of the bandwidth at the gain stage's output and 4.2 to 5.3% at the comparator's input.

### Using the model

model/kasor_model.sv is a real-number model of the channel for the chip's own testbenches, with the same pins as the channel and the photodiode current as a real in amperes. Its parameters at each corner come from block runs on transistors and are kept as macros in model/kasor_model_corners.svh. Those block runs simulate offset_dac, limiter, output_buffer, bias and supply_damper from their schematics, and the model matches that channel's detect delay of the 10 uA pulse to within the table's figure at every corner. Against the channel with every cell extracted (the run named under the electrical table) the macros' delay falls 0.30, 0.35, 0.26 and 0.39 ns short at tt, ss_hot, ff_cold and ss_cold, over the specification's 0.3 ns at ss_hot and ss_cold, so the model does not yet stand for the drawn cells. model/README.md gives its equations, an instance for a corner, and what it leaves out (supply and ground pickup, power-up, the limiter's shorter delay at large overdrive).
