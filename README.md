# Kasor

Kasor is the photodiode receiver channel of a direct time-of-flight sensor, on SKY130. It turns a photodiode current pulse of 10 uA into a 1.8 V CMOS edge for the on-chip time-to-digital converter (TDC), with 200 MHz of bandwidth while the TDC and readout logic switch beside it. At power-up, before the first laser shot, it cancels its own offset with a successive-approximation search and then sets its detect threshold 5 uA above the null. A trim of the DAC's unit, set once at production test, holds that threshold within 4.5 to 5.5 uA over process, supply and temperature, and short tracking windows between laser shots keep the null under changing background light.

```
 photodiode   bond wire        rgc_pair            gain_stage         limiter          output_buffer
 500 fF, 50 R -- 4.3 nH --> in   main RGC --out_main--> inp    outp --> inp   outp --> inp        detect --> TDC
                                 dummy RGC -out_dummy-> inn    outn --> inn   outn --> inn        sign ----+
                                 (500 fF MIM to vss_pd)   ^      ^                            cal_done     |
                                     offset_dac (code5..0, half, quarter, hyst = detect)          ^        |
                                     trim4..0 from the chip's registers, set at test      ^        |
 bias (beta multiplier) --> ib of every block         ^                                           |        |
 clk 100 MHz, rst_n, track -> kasor_search (SystemVerilog) -- code5..0, half, quarter, cal_done --+<-------+
```

The channel is analog IP: seven leaf cells drawn as xschem schematics on the kit's devices, a SPICE hierarchy that joins them, and the search logic in synthesisable SystemVerilog. Every cell is drawn in Magic by the scripts under layout/. The benches simulate the RGC pair and the gain stage from their extracted layouts and the other cells from their schematics, as signoff/pending records. With every cell extracted (signoff sim of the walk and model benches on commit cede757, outside CI) the detect delay came out up to 0.4 ns longer, outside the datasheet's delay and walk rows, and the model's corner parameters fell over 0.3 ns short of it at the slow corners. A real-number SystemVerilog model of the channel, with its parameters taken from block runs at each corner, lets a chip team run the channel in its own logic benches. Everything here is judged by the sign-off command `signoff`, and the product datasheet is doc/datasheet.md.

## How it works

The input stage is a regulated cascode (RGC). A common-gate NMOS takes the photodiode current at its source, and a local booster amplifier drives its gate, so the input resistance is 1/(gm1 (1 + RB gmB)), about 120 Ohm at typical. That keeps the input pole of the photodiode's 500 fF far above the signal band. A matched dummy RGC, whose input is loaded by a 500 fF MIM capacitor and 50 Ohm like the photodiode, makes the chain pseudo-differential from the first node, so supply and ground disturbances arrive as common mode.

The front end has a quiet ground of its own, `vss_pd`, bonded beside the photodiode's anode. The input devices of both RGCs (the common-gate device, the booster and the input sink, and the sinks' reference mirror) have their sources and bodies on it, in a deep n-well, and the dummy's capacitor returns to it. The RGC holds `in` a VGS above this ground, so the on-chip ground's ringing from the TDC logic no longer drives current through the photodiode's capacitance. rgc_pair holds the input's bond pad plate over a shield on `vss_pd` and its ESD clamps (off MOS devices to vss and vdd), and the same pad and clamps on the dummy input, drawn as mirror images, so the two inputs stay balanced whatever the chip puts around the channel. The deep n-well is fed from vdd_rgc through a 20 kOhm res_high_po inside the cell (pin `well`), so its junction to the p-well (about 0.38 pF at typical) no longer carries the supply's ringing into `vss_pd`. The part of that junction that the extraction leaves out is carried in the channel's netlist beside the cell.

Light pulls current out of `in`, so `out_main` falls. A resistive-feedback differential stage sets the transimpedance (about 71 dBOhm to its outputs). A 62 fF MIM across each feedback resistor limits its band to what a 4 ns pulse needs (about 320 MHz at typical), which keeps the noise and the ground ringing near 600 MHz out of the comparator. A two-stage resistor-loaded limiter adds about 30 dB, and the output buffer's differential to single-ended stage and inverters give a full-swing edge. The limiter is not band-limited, so the channel is 223 to 366 MHz wide at the comparator's input over the corners. The analog supplies ring near 1.5 GHz against the package's 1 nH and their 10 pF, and the aggressor's harmonics fall on that peak; each analog supply therefore has a damper of its own (supply_damper, 10 Ohm in series with 10 pF of gate oxide), and the well's resistor keeps the rest out of `vss_pd`, where the unequal inputs of the main and dummy RGC would turn it into signal. `sign` and `detect` come from the same full-swing node, and `detect` is gated low until `cal_done`, so the edge the search calibrates is the edge the TDC sees. Every block is DC coupled, because the search reads the limiter's sign at DC.

The offset DAC steers binary-weighted current sinks between the gain stage's two inputs. Its correction against the light is I_corr = (code - 26.5 - half / 2 - quarter / 4) x LSB, with an LSB of 0.5 uA. A zero offset nulls at code 27 with `half` asserted, and codes 0 to 53 cover plus and minus 13.25 uA with room for the 10 LSB threshold step below code 63. The DAC's unit comes from a VBE forced across a wide res_high_po plus a share of the beta multiplier's PTAT current, which makes it flat in temperature and leaves the resistor's process spread. A hysteresis cell steers two LSB (1 uA) toward the light while `detect` is high. It acts only after the whole chain's delay of about 2 ns, so a second, fast hysteresis sits at the decision itself: one gate after the buffer's full-swing node, `hold` steers 20 uA out of one side of the limiter's first stage and pulls the buffer's first stage down, which lowers the trip by 1.2 to 1.8 uA at the input over the corners within a few hundred picoseconds. Both act only while `detect` is high, and `detect` stays low until calibration ends, so the search and the rising trip that it calibrates are untouched. Together they put the falling trip 2.05 to 2.98 uA below the rising one over the corners (the model runs of doc/model-runs.md), and a pulse that crosses the threshold slowly, or just reaches it, gives one edge.

After `rst_n` rises, `kasor_search` runs a successive-approximation search over seven bits, with the quarter-LSB cell on during every trial: the six code bits MSB first with `half` asserted, then `half` itself as the last bit. The search thus ends within a quarter of an LSB (0.125 uA) of the null. Because the input noise at the comparator is close to an LSB, each bit is a majority vote of synchronised samples of `sign` taken on both clock edges, and the votes grow as the trials close in on the null: 9, 11, 13, 17, 23 and 31 samples for the code bits and 41 for `half`. The search then drops `quarter`, adds 10 to the code (saturating at 63) and asserts `cal_done` 97 cycles after reset release. The threshold is 10 LSB plus the residual, so it lies within a quarter of an LSB of 10 LSB whatever the offset.

The DAC's unit current is a VBE across the reference resistor shared over diode units: 53 fixed ones and 1, 2, 4, 8 and 16 more switched in by `trim4..trim0`, so the LSB scales as 53 / (53 + trim) and each code moves it by 1.2 to 1.9%. Code 16, the middle of the range, is the reset value and gives the unit the DAC had before the trim. The trim is chosen once at production test, at 27 C, as the code whose trip 10 LSB above a noiseless null lies nearest a 5.0 uA reference current, and the chip holds it in its registers. That takes the resistor's process spread out of the 10 LSB step, and what remains is its temperature and supply drift, the residual and the noise.

After calibration the chip asserts `track` in the dead time between laser shots. Each assertion opens a window of 20 clock cycles in which `cal_done` falls (holding `detect` low and the hysteresis off), the code returns to the null, a vote of 21 samples of `sign` moves the null one step toward balance, and the code returns to the threshold above the new null before `cal_done` rises again. The step starts at a quarter LSB and grows to 12 quarters while the votes agree, and starts again at a quarter on each reversal. While `track` stays low the search and its reset are as before.

The bias block is a beta multiplier with a start-up branch that draws nothing once the core runs. Each block takes its reference as a current into its own `ib` pin and mirrors it locally, so a later array of channels can share one bias.

## The drawn cells

Every cell is drawn by a short Magic script under layout/ (core.tcl for the RGC pair and the gain stage, and one script for each other cell), which places the kit's generated devices and draws every wire itself. `make layout` writes build/layout/CELL.gds and a LEF abstract CELL.lef for each, and signoff/core.toml checks all seven with Magic's and KLayout's DRC, netgen's LVS, a capacitance-only extraction and the LEF check, and runs one or more rows on each block alone. signoff/kasor.toml simulates every bench with rgc_pair and gain_stage extracted and the other five cells from their schematics, since a run with all seven extracted takes far longer than CI allows (signoff/pending). The wire loads between blocks stay in spice/kasor.spice.

| Cell | Size (um) | Matching |
|---|---|---|
| rgc_pair | 83.4 x 78.4 | rows D A B B A D, sinks with their mirror in the middle, one deep n-well |
| gain_stage | 40.4 x 65.7 | pair ABBA ABBA ABBA, loads and feedback resistors D A B B A D |
| offset_dac | 270.9 x 189.4 | 162 sink units in one 18 x 9 array in common centroid, dummy rows and columns, R2 in one meander |
| limiter | 35.8 x 38.2 | each pair A B B A A B with end dummies, loads D A B D |
| output_buffer | 21.1 x 31.0 | pair and mirror as mirrored strips with dummies |
| bias | 63.5 x 51.4 | mirror row with the outputs interleaved about the core pair, resistor between dummies |
| supply_damper | 45.1 x 51.2 | 64 capacitor units in an 8 x 8 array |

| rgc_pair | gain_stage |
|---|---|
| ![rgc_pair](doc/figures/layout_rgc_pair.png) | ![gain_stage](doc/figures/layout_gain_stage.png) |

| offset_dac | limiter | output_buffer |
|---|---|---|
| ![offset_dac](doc/figures/layout_offset_dac.png) | ![limiter](doc/figures/layout_limiter.png) | ![output_buffer](doc/figures/layout_output_buffer.png) |

| bias | supply_damper |
|---|---|
| ![bias](doc/figures/layout_bias.png) | ![supply_damper](doc/figures/layout_supply_damper.png) |

In rgc_pair the input devices sit in one deep n-well whose p-well is `vss_pd`, with the well's n-well ring on `well`, which RW (W 0.35, L 20) feeds from vdd at the ring's corner. The ESD clamps' n-wells go straight to the vdd trunks. The sinks MS run D A B B A R A B B A D with their reference mirror R in the middle, the boosters MB and the common-gate devices M1 run D A B B A D, and each row has its own tap ring. The dummy's 50 Ohm lies in the same p-well under its 500 fF MIM. The load, booster and probe resistors (RD, RB, RG) sit above the well in their own rings, RD and RB in common centroid from their units and RG side by side between dummies. The two pad plates and their ESD clamps sit at the left and right edges as mirror images, and `in` and the dummy input reach them on metal4 tracks of equal length.

In gain_stage the input pair is one strip of 26 fingers in units of two, ABBA ABBA ABBA, with a dummy finger at each end. The loads and the feedback resistors each run dummy, A, B, B, A, dummy from their series halves, the tail and its diode share a row below, and the two 62 fF MIMs sit side by side at the top.

In offset_dac every sink unit of the steering bits, the fixed and half cells, the trim's switched diode units and the 53 fixed diode units is one W 1 L 16 device of one array, placed symmetrically about the array's centre with the small bits nearest it, and a tap strip runs under every routing channel. The reference resistor R2 is the kit's meander of 16 equal segments with a dummy segment at each side, the OTA's pair and loads run D A B B A D, and the pass pair sits among the cascode's units as D C A C B C D. In the limiter each stage's pair is one 14-finger strip of six two-finger units, A B B A A B, whose centroids lie 0.16 um apart, and the loads run D A B D. In the output buffer the pair and the PMOS mirror are each two mirrored two-finger strips with a dummy on the outer side. In the bias the PMOS mirror row runs D O1 O2 O4 P1 P2 O3 C O5 P2 P1 O4 O2 O1 D, with its cascodes in the same columns, and the multiplier's NMOS row D N2 N2 N1 N2 N2 N2 N2 N1 N2 N2 D. Every group has its own tap ring inside the cell's ring. The pictures are rendered by scripts/layout_png.py (`make figures`) from the GDS that the scripts write.

## Signal interface

| Pin | Direction | Description |
|---|---|---|
| in | input | photodiode cathode, through the bond wire; light pulls current out of it. It carries the bond pad's plate over a shield on vss_pd and the ESD clamps to vss and vdd_rgc, inside the IP |
| detect | output | CMOS, high while the input current exceeds the threshold; low until cal_done |
| sign | output | full-swing comparator output, read by the search logic |
| cal_done | input | from the search logic; enables detect |
| code5 .. code0 | input | offset DAC code from the search logic |
| half | input | half-LSB cell, toward the light while asserted; the search's last bit |
| quarter | input | quarter-LSB cell, toward the light while asserted; asserted during the search |
| trim4 .. trim0 | input | trim of the DAC's unit, static, from the chip's registers; LSB scales as 53 / (53 + trim), reset value 16 |
| vdd_rgc, vdd_gain, vdd_lim, vdd_aux | supply | 1.8 V; RGC pair, gain stage, limiter, and bias with DAC and buffer |
| vss | ground | on-chip ground |
| vss_pd | ground | the front end's quiet ground: the RGCs' input devices and the dummy's capacitor; bonded beside the photodiode's anode |

The search logic `kasor_search` has `clk` (100 MHz), `rst_n` (asynchronous, active low), `sign`, `track` (high for a tracking window between laser shots, for at least 20 cycles), and the outputs `code[5:0]`, `half`, `quarter` and `cal_done`. Hold `rst_n` low for at least 0.8 us after the supply passes 1.71 V, so that the bias and the DAC's reference have settled when the search starts.

## Key parameters

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Photodiode model | 500 fF with 50 Ohm in series, 4.3 nH bond wire (Q of 20 at 1 GHz) |
| Detect threshold | 10 LSB above the searched null, 5 uA nominal (4 to 6 uA); trimmed, 4.76 to 5.28 uA over the corners and seeds, its residual window within 4.74 to 5.19 uA (CI check run of commit 0ea283b) |
| Hysteresis while detect is high | 2 LSB at the gain stage's input and 1.2 to 1.8 uA at the comparator, 2.05 to 2.98 uA in all over the corners (make model-runs on commit 36765c1) |
| DAC LSB, input referred | 0.484 uA at typical at the reset trim code 16, 0.418 to 0.575 uA over the corners; at the tester's trim code 0.497 to 0.500 uA (CI check run of commit 0ea283b) |
| Trim | five bits, LSB x 53 / (53 + trim), 1.2 to 1.9% a code; codes 5 to 27 chosen over the corners, 11 to 16 over ten seeds at tt |
| Tracking window | 20 clock cycles while `track` is high, one step of the null a window, a quarter LSB up to 12 quarters |
| Calibration | 97 clock cycles, about 966 ns from reset release at 100 MHz; `track` low during it |
| Minimum reset hold | 0.8 us after the supply passes 1.71 V |
| Current budgets at typical | RGC pair 1.2 mA, gain stage 0.8 mA, limiter 1.2 mA, bias with DAC and buffer 0.4 mA |

## Results

Every figure below comes from the CI check run of commit 0ea283b: .ci/run on a clean clone with an empty HOME and the machine to itself (`signoff run -j 2 signoff/kasor.toml`, build/signoff/kasor/spec/values.csv), and the table was written from that run by scripts/results_table.py. The run simulated rgc_pair and gain_stage from their extracted layouts (capacitance only) and the other cells from their schematics, with ngspice and the kit's models, and the search logic co-simulated from its RTL. The model rows compare the real-number model with those transistors, the logic rows come from Icarus, and the flow rows from the stock OpenROAD flow at the kit's slow and fast Liberty. Rows with a range hold several runs (two supply ramps, or ten mismatch seeds at tt). The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, passives high), ff_cold (1.89 V, -20 C, passives low) and ss_cold (1.71 V, -20 C, passives high). The run's verdict was SIGNOFF PASS for signoff/kasor.toml, with every row met at its corners and seeds, and SIGNOFF PASS for signoff/core.toml. The five planted faults (vss_pd tied to vss, the DAC's reference resistor drawn at half its length, the threshold step that wraps, and the two layout faults of signoff/core.toml) each failed their row or check. The datasheet, doc/datasheet.md, gives the same run as minimum, typical and maximum, with its curves.

| Row | Limit | Unit | tt | ss_hot | ff_cold | ss_cold | 10 samples at tt | Status |
|---|---|---|---|---|---|---|---|---|
| detect_typical | at least 10, at most 10 | pulses | 10 |  |  |  |  | met |
| false_edges_typical | at most 0 | edges | 0 |  |  |  |  | met |
| detect | at least 10, at most 10 | pulses | 10 | 10 | 10 | 10 |  | met |
| false_edges | at most 0 | edges | 0 | 0 | 0 | 0 |  | met |
| early_edges | at most 0 | edges | 0 | 0 | 0 | 0 |  | met |
| calibration_time | at most 1000 | ns | 970.3 | 970.4 | 970.3 | 970.5 |  | met |
| supply_current | at most 7 | mA | 2.513 |  |  |  |  | met |
| current_rgc_pair | at most 1.2 | mA | 0.6509 |  |  |  |  | met |
| current_gain_stage | at most 0.8 | mA | 0.6662 |  |  |  |  | met |
| current_limiter | at most 1.2 | mA | 0.9942 |  |  |  |  | met |
| current_bias_dac_buffer | at most 0.4 | mA | 0.2021 |  |  |  |  | met |
| transimpedance | at least 66 | dBOhm | 71.68 |  |  |  |  | met |
| bandwidth | at least 200 | MHz | 328.9 | 256.7 | 428.9 | 270.4 |  | met |
| residual_offset | at most 0.5 | uA | 0.0211 | 0.0189 | 0.1789 | 0.0189 |  | met |
| residual_offset_mismatch | at most 0.5 | uA |  |  |  |  | 0.0211 to 0.2589 | met |
| threshold | at least 4, at most 6 | uA | 5.021 | 4.958 | 4.79 | 4.985 |  | met |
| threshold_mismatch | at least 4, at most 6 | uA |  |  |  |  | 4.761 to 5.281 | met |
| offset_untrimmed | reported | uA | 0.0211 | -0.0189 | 0.0695 | -0.0189 |  | reported |
| offset_untrimmed_sigma | reported | uA |  |  |  |  | 1.125 | reported |
| supply_rejection | at most 1 | uA | 0.1987 | 0.4494 | 0.1309 | 0.4361 |  | met |
| supply_rejection_mismatch | at most 1 | uA |  |  |  |  | 0.1597 to 0.2827 | met |
| rgc_phase_margin | at least 45 | deg | 72.14 | 85.24 | 63.9 | 81.25 |  | met |
| gain_phase_margin | at least 45 | deg | 124.2 | 125.5 | 124.8 | 124.2 |  | met |
| dac_reference_phase_margin | at least 45 | deg | 61.79 | 64.62 | 59.12 | 67.88 |  | met |
| bias_startup | at least 1 | uA | 19.95 | 19.42 | 21.49 | 15.23 |  | met |
| bias_settling | at most 5 | us | 0 to 0.05168 | 0 to 0.008935 | 0 to 0.07541 | 0 to 0.2343 |  | met |
| model_delay | at most 0.3 | ns | 0.0006 | 0.0014 | 0.0064 | 0.0053 |  | met |
| logic_bench | at most 0 | failures | 0 |  |  |  |  | met |
| logic_checks | at least 64 | checks | 1738 |  |  |  |  | met |
| reset_unknowns | at most 0 | outputs | 0 |  |  |  |  | met |
| flow_violations | at most 0 | violations | 0 |  |  |  |  | met |
| flow_setup_slack | at least 0 | ns | 0.9185 |  |  |  |  | met |
| flow_hold_slack | at least 0 | ns | 0.1019 |  |  |  |  | met |
| walk | at most 1 | ns | 0.5649 | 0.6199 | 0.5522 | 0.5359 |  | met (stretch) |
| input_noise | at most 400 | nA | 335.4 | 311.1 | 367 | 270.7 |  | met (stretch) |
| bias_settled_at_reset | at most 0.8 | us | 0 to 0.05168 | 0 to 0.008935 | 0 to 0.07541 | 0 to 0.2343 |  | met |
| reference_at_reset | at most 2 | % | 0.1902 | 0.1094 | 0.2923 | 0.1469 |  | met |
| threshold_window_low | at least 4.5 | uA | 4.875 | 4.853 | 4.845 | 4.879 |  | met |
| threshold_window_high | at most 5.5 | uA | 5.125 | 5.101 | 5.093 | 5.129 |  | met |
| threshold_window_low_mismatch | at least 4.5 | uA |  |  |  |  | 4.739 to 4.934 | met |
| threshold_window_high_mismatch | at most 5.5 | uA |  |  |  |  | 4.982 to 5.187 | met |
| trim_code | reported | code | 14 | 5 | 27 | 5 |  | reported |
| trim_code_mismatch | reported | code |  |  |  |  | 11 to 16 | reported |
| dac_lsb | reported | uA | 0.5 | 0.4977 | 0.4969 | 0.5004 |  | reported |
| pulse_threshold | at most 0.5 | uA | 0 | 0.08 | 0 | 0.08 |  | met |
| ground_transfer | reported | nA/mV | 1175 | 1286 | 962.4 | 1321 |  | reported |
| ground_at_comparator | reported | nA/mV | 35 | 23.16 | 63.53 | 27.99 |  | reported |
| bandwidth_comparator | at least 200 | MHz | 282.9 | 223.1 | 365.8 | 234.1 |  | met |
| input_noise_gain_stage | reported | nA | 459.6 | 418.2 | 499.4 | 365.2 |  | reported |
| edges_per_pulse | at most 1 | edges | 1 | 1 | 1 | 1 |  | met |
| edges_between_pulses | at most 0 | edges | 0 | 0 | 0 | 0 |  | met |
| edges_clear_pulses_missed | at most 0 | pulses | 0 | 0 | 0 | 0 |  | met |
| injected_noise | reported | nA | 413.6 | 413.2 | 413.7 | 412.9 |  | reported |
| dark_at_comparator | reported | mV | 38.12 | 43.84 | 32.64 | 38.34 |  | reported |
| model_dac_lsb | at least 0.4, at most 0.6 | uA | 0.4836 | 0.4183 | 0.5745 | 0.4203 |  | met |
| tracking_threshold | at least 4, at most 6 | uA | 5.081 | 5.041 | 5.121 | 5.109 |  | met |
| tracking_hits | at least 10, at most 10 | pulses | 10 | 10 | 10 | 10 |  | met |
| tracking_false_edges | at most 0 | edges | 0 | 0 | 0 | 0 |  | met |
| tracking_early_edges | at most 0 | edges | 0 | 0 | 0 | 0 |  | met |
| tracking_injected_noise | reported | nA | 413.6 | 413.2 | 413.7 | 412.9 |  | reported |

Transimpedance and bandwidth from the schematics, beside the extracted figures above, come from `signoff sim signoff/kasor.toml ac --schematic` at each corner on commit d0e5fa0, whose cells are those of the run above; the extracted figures are the run's:

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| transimpedance, schematic (dBOhm) | 71.68 | 73.00 | 70.16 | 72.60 |
| transimpedance, extracted (dBOhm) | 71.68 | 72.97 | 70.20 | 72.55 |
| bandwidth at the gain stage's output, schematic (MHz) | 348.4 | 269.6 | 457.5 | 285.0 |
| bandwidth at the gain stage's output, extracted (MHz) | 328.9 | 256.7 | 428.9 | 270.4 |
| bandwidth at the comparator's input, schematic (MHz) | 297.1 | 232.8 | 386.4 | 244.9 |
| bandwidth at the comparator's input, extracted (MHz) | 282.9 | 223.1 | 365.8 | 234.1 |

The threshold is 10 LSB plus the residual, at the trim code that the trim bench chose as a tester would: at 27 C and 1.8 V with the corner's process and passives, the code whose trip 10 LSB above a noiseless null lies nearest 5.0 uA (trim_code: 14 at tt, 5 at ss_hot and ss_cold, 27 at ff_cold, and 11 to 16 over the ten seeds at tt; the trips at the tester, 4.95 to 5.03 uA). The search and the threshold then run at the corner's own temperature and supply. Without noise the search leaves the residual within a quarter of an LSB, so the rows threshold_window_low and threshold_window_high judge the 10 LSB step less and plus a quarter LSB: 4.74 to 5.19 uA over every corner and seed, within the 4.5 to 5.5 uA of those rows. At the reset trim code 16 the LSB spreads from 0.418 uA (ss_hot) to 0.575 uA (ff_cold) (model_dac_lsb), and the CI check run of commit a48ef46, before the trim, put the threshold at 3.988 to 5.533 uA and its window at 4.085 to 5.896 uA; trimmed, the LSB is 0.497 to 0.500 uA over the corners and the threshold 4.76 to 5.28 uA. Every noisy run (detect, trim, edges, pulse, track) injects a seeded current at the input, sized from its own noise run's transfer so that 400 nA rms reaches the comparator with 2% to spare (the channel's own is 271 to 367 nA there), and measures it in the dark at the comparator before it starts; where a seed's draws read under 400 nA the source is scaled up and measured again (injected_noise; 402.1 to 438.7 nA over every run). The tracking rows come from the track bench at each corner: after calibration a 2 uA step of background light, five tracking windows of 200 ns a microsecond apart with the aggressor running through them, then the threshold over the background, measured as the trim bench does (5.04 to 5.12 uA), and ten 10 uA pulses detected with no false edge. The edge rows count every rising edge of detect for pulses of 1.1 and 1.5 times the threshold and for ramps of 10 to 30 ns, with the aggressor and the noise: one edge per pulse at every corner. A long transient that stops is run again, first with Sparse where it ran with KLU and then at a smaller largest step (the design notes on the co-simulation's time reversal and on the edge bench's time step); no run of this check run needed either. The pulse_threshold row is the shift of the threshold that 4 ns pulses meet with the aggressor running, from the static one, to the ladder's 0.08 uA step. The ground rows report the on-chip ground's transfer to the input up to 2 GHz: referred by the gain at each frequency it peaks at 2 GHz, far outside the band, and referred by the low-frequency gain, as the comparator sees it, it is 23 to 64 nA per mV near 1.4 GHz, against 4.4 to 9.4 while the limiter carried its band limit: the comparator now sees the channel's whole band (bandwidth_comparator, 223 to 366 MHz), and with it more of the ground's ringing. What reaches it in the dark after calibration, with the aggressor and the injected noise together, is 32.6 to 43.8 mV rms (dark_at_comparator), and the edge rows hold one edge per pulse at every corner. The detect, edge, pulse and walk benches run at the trim register's reset code 16.

The crossings of the specification's ranges were run once outside CI (`make crossings`, doc/crossings.md, on commit f3ff36d, whose channel is that of the run above), and the run ended SIGNOFF FAIL on one row: at ss_hot with mismatch seed 3 the detect bench counted one false edge, a dip of 4 mV for a few picoseconds in the middle of a rising edge of detect that crossed half the supply twice, 10 ps apart, while all ten pulses were hit (signoff/pending, and the design note on the rising edge's wiggle at ss_hot). Every block works at every crossing, and the references settle within 0.22 us of 1.71 V at every crossing. At every corner and crossing the offset DAC's block bench finds a trim code of 4 to 27, with room to spare in the 0 to 31 of the trim, the trimmed LSB within 0.496 to 0.503 uA and steps of at most 1.84%. Over ten mismatch seeds at ss_hot and ff_cold, each trimmed at 27 C as a tester would, the threshold lies within 4.71 to 5.26 uA and its residual window within 4.72 to 5.25 uA, against 3.82 to 6.04 uA and 3.86 to 6.13 uA before the trim (commit 6b3c884). The output buffer's delay at the crossings is 0.81 to 1.14 ns, and the detect rows over three mismatch seeds at ss_hot and ff_cold gave ten hits in every run. The design failures met so far, with their causes and fixes, are in doc/notes, and the reviews of the plan, of the first channel and of the drawn channel are in doc/design_review.rst.

## The search logic

`kasor_search` is checked in Icarus by two benches of signoff/kasor.toml, described in doc/logic-bench.md. The `logic` bench runs the search around the real-number model over offsets across the DAC's range and past both ends, nulls 0.2 and 0.8 LSB above a code, the step's saturation at 63, an unknown and a noisy sign, resets in the middle of the search, and a sign driven sample by sample, on both clock edges, to check the majority of every trial's vote (9 to 41 samples); and tracking: background rising and falling, the step's growth and reversal, saturation at both ends of the DAC's range, `track` asserted during the search and cut short in a window, and reset during tracking (1738 checks). It compares every calibration with an ideal search of its own and prints its checks and failures. The `reset` bench checks every output for an unknown after reset, with `track` among the inputs. The `flow` bench takes the logic through the stock OpenROAD flow on sky130_fd_sc_hd with the kit's slow and fast Liberty and a 5% derate (flow/README.md), and prints the router's violations and the worst setup and hold slack. In the transistor benches (detect, trim, edges, pulse, track) the same RTL runs beside the channel in ngspice's d_cosim, built by Verilator through ngspice's vlnggen (`make rtl`), with the wrapper benches/logic/kasor_search_cosim.v.

## The model for a chip team

model/kasor_model.sv has the channel's pins, with the photodiode current as a real in amperes, and reads like its equations: the input current less the channel's trip and the DAC's correction, times the transimpedance, through two poles, to a comparator whose edge reaches `sign` and `detect` after the limiter's delay, with both hysteresis cells while `detect` is high: the DAC's at the input and the fast one at the comparator (FAST_HYSTERESIS_A, which the model bench measures by sweeping the light up through the trip and back down). The model bench (`model` in signoff/kasor.toml, scripts/model.py) takes every parameter from block runs on transistors at its own corner, runs the model and the transistors on the same 10 uA pulse, and prints the difference of their detect delays. The parameters of the four corners are kept as macros in model/kasor_model_corners.svh, so a bench picks a corner in the instance:

```systemverilog
`include "kasor_model_corners.svh"
kasor_model #(`KASOR_MODEL_SS_HOT, .NOISE_A(`KASOR_MODEL_NOISE_A_SS_HOT), .SEED(3)) channel (
    .in(photo_current), .trim(5'(`KASOR_MODEL_TRIM_SS_HOT)), .code(code), .half(half), .quarter(quarter),
    .cal_done(cal_done), .sign(sign), .detect(detect));
```

Compile it with `iverilog -g2012 -I model model/kasor_model.sv rtl/kasor_search.sv` and the bench. model/README.md lists what the model leaves out, chiefly supply and ground pickup and power-up. `make model-runs` uses the model for what is too long for the transistors: 2048 calibrations at each corner over offsets and noise seeds, at that corner's trim code, recorded in doc/model-runs.md; `make track-runs` then runs background tracking over 100 us records of background ramps of 0.1 to 1 uA/us at each corner, recorded in the same file. The model takes the trim code as a static input, and each corner's code, as the tester's procedure chose it on the transistors, is the macro `KASOR_MODEL_TRIM_<CORNER>`.

## Using it

The project needs the sign-off command `signoff` (installed on the design machines), ngspice 45 with its d_cosim code model, Verilator 5 (which ngspice's vlnggen script calls to build the search logic that the transistor benches co-simulate), Icarus Verilog 13, xschem, Magic and netgen, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), the sky130A PDK under `PDK_ROOT` (default /opt/pdk), GNU make and Python 3.11 or newer. `make datasheet` also needs Debian's python3-matplotlib for the system's Python, which it installs where it is missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending.

| Command | What it does |
|---|---|
| `make` | writes the cells' netlists with xschem, draws the core with Magic, compiles the search logic, and runs the detect bench at typical (`signoff sim signoff/kasor.toml detect --corner tt`), printing its figures |
| `make test` | builds everything from source, runs the tests of the project's own measurements, runs `signoff run` whole on signoff/kasor.toml and signoff/core.toml, and prints the pending list |
| `make crossings` | outside CI: the crossings of the specification's ranges, and the trim, supply rejection and detect rows over mismatch at ss_hot and ff_cold (crossings/crossings.toml), written to doc/crossings.md |
| `make shapes` | outside CI: short pulses and overloads at tt, ss_hot and ff_cold, for the datasheet's smallest charge and dead time |
| `make figures` | renders the core's layout to the pictures under doc/figures |
| `make logic` | the logic bench and the reset test in Icarus, into build/logic and build/reset |
| `make flow` | the search logic through the stock OpenROAD flow into build/flow, with the flow bench's figures |
| `make datasheet` | the datasheet's electrical table and curves (doc/datasheet.md, doc/figures/datasheet) from the run folders of a whole signoff run, build/signoff/kasor by default (RUN=, COMMIT=) |
| `make model-runs` | outside CI: the model bench at every corner, then the search logic around the real-number model over offsets and noise seeds, written to doc/model-runs.md and model/kasor_model_corners.svh |
| `make track-runs` | outside CI, after `make model-runs`: background tracking around the model over 100 us records of background ramps at each corner's trim, written to the tracking section of doc/model-runs.md |

CI runs .ci/run, which installs the Debian packages it uses, calls `make test`, and prints the wall and CPU time whatever the verdict. `make test` runs the sign-off two runs at a time (SIGNOFF_JOBS), as a two-core machine runs them; each ngspice run is single-threaded, as signoff's .spiceinit sets it, and the OpenROAD flow runs on one thread. The CI check run of commit 9945b5c, on a clean clone of main with an empty HOME and alone on this 8-core machine, ended SIGNOFF PASS for both configurations, took 46 minutes and printed 86.9 CPU-minutes (85.7 user, 1.2 system), within the 110 that a two-core machine needs to finish inside 120 minutes. The host's speed varies: the CI check run of commit 0ea283b, whose benches and circuits are the same, printed 106.3 CPU-minutes, and in an earlier pair of check runs benches that no change touched took 20 to 25% longer in the second (the note on CI's CPU time). The table below, written by scripts/bench_times.py from the folders of the run of commit 9945b5c, gives each bench's runs timed from their first file to their last:

| Bench | Group | Runs | Minutes in all | Longest run (minutes) |
|---|---|---|---|---|
| trim | spec | 14 | 26.5 | 2.2 |
| detect | spec | 4 | 15.1 | 3.9 |
| track | spec | 4 | 12.7 | 3.2 |
| edges | spec | 4 | 5.7 | 1.4 |
| pulse | spec | 4 | 3.8 | 1.0 |
| flow | spec | 1 | 3.7 | 3.7 |
| walk | spec | 4 | 3.0 | 0.8 |
| model | spec | 4 | 3.0 | 0.9 |
| dac_reference_half_length | faults | 1 | 3.0 | 3.0 |
| psrr | spec | 14 | 1.7 | 0.1 |
| startup | spec | 8 | 1.0 | 0.2 |
| threshold_step_wraps | faults | 1 | 0.6 | 0.6 |
| vss_pd_tied_to_vss | faults | 1 | 0.5 | 0.5 |
| logic | spec | 1 | 0.5 | 0.5 |
| loop | spec | 4 | 0.5 | 0.1 |
| noise | spec | 4 | 0.3 | 0.1 |
| ac | spec | 4 | 0.2 | 0.1 |
| reset | spec | 1 | 0.0 | 0.0 |
| all | | 78 | 81.8 | 3.9 |

signoff/core.toml, run by `make test` after it, runs its rows on each block alone (its spec check took 197 s in that run) and its two layout faults besides its DRC, LVS, extraction and LEF checks.

While a block is designed, one bench at one corner is run with `signoff sim signoff/kasor.toml BENCH --corner tt`. The block benches under benches/blocks are listed in the configuration for that use and are not run by `signoff run signoff/kasor.toml`. signoff/core.toml runs them on the extracted cells.

## Open items

signoff/pending holds two findings of runs outside CI, not mended yet (the background rate that tracking follows, and a wiggle on detect's rising edge counted as a false edge in the crossings run), and one item of the drawn channel: the five cells drawn after the core are clean in DRC, LVS and LEF but are not yet simulated extracted in the channel's benches, and with them extracted the delay, walk and model figures were seen outside their datasheet ranges. Every row of the specification and of the project is met in CI, and no part of the specification is left unbuilt.

| Item | Finding |
|---|---|
| model_runs_tracking_rate | with a tracking window every microsecond, the model runs keep the threshold above a ramp of background light within 4 to 6 uA up to 0.1 uA/us at every corner (make track-runs on commit def0fc3); faster ramps need windows more often |
| crossings_detect_rising_wiggle | at ss_hot with mismatch seed 3 (make crossings on commit f3ff36d) detect dipped 4 mV for a few ps at half the supply on a rising edge, which the count took as a second edge; its source is not yet traced |
| channel_benches_extracted | the channel's benches simulate offset_dac, limiter, output_buffer, bias and supply_damper from their schematics; with every cell extracted (signoff sim of the walk and model benches on commit cede757) the 10 uA delay was 1.936 to 2.498 ns and the walk 0.575 to 0.680 ns, outside the datasheet's rows at tt, ss_hot and ss_cold, and the model's corner parameters fell 0.35 and 0.39 ns short at ss_hot and ss_cold, over the 0.3 ns of model_delay |

The threshold at ss_cold under the full injected noise, its spread over mismatch at the crossings and in the model runs, the injected noise that some runs measured under its target, the output buffer's delay at the crossings and CI's CPU time, listed here before, are mended: the trim, the noise's sizing with its second probe, the mended buffer bench and the measured CPU time, each in the CI check run of commit 0ea283b or the runs outside CI named above.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the seven leaf schematics (xschem) |
| layout/core.tcl | the drawn core, rgc_pair and gain_stage, in one Magic script |
| spice/kasor.spice | the channel's hierarchy, with estimated wire loads between blocks |
| rtl/kasor_search.sv | the search logic |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for the search logic |
| model/ | the real-number model of the channel, its benches in Icarus and its parameters at each corner (model/README.md) |
| benches/ | the specification's benches (ngspice decks and shared parts), block benches in benches/blocks, and the logic bench and reset test in benches/logic |
| scripts/ | the command benches (detect, trim, pulse, model) and their shared deck helpers, the flow's figures, the model runs, the results table, the datasheet's table and curves, the crossings report and the layout pictures |
| signoff/ | the channel's configuration, the core's configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, which CI does not run |
| tests/ | tests of the project's own measurements, their cases, and the planted faults |
| doc/ | the datasheet, the design review, the notes on design failures, the logic bench, the crossings report, the model runs and the pictures |
