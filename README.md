# Kasor

Kasor is the photodiode receiver channel of a direct time-of-flight sensor, on SKY130. It turns a photodiode current pulse of 10 uA into a 1.8 V CMOS edge for the on-chip time-to-digital converter (TDC), with 200 MHz of bandwidth while the TDC and readout logic switch beside it. At power-up, before the first laser shot, it cancels its own offset with a successive-approximation search and then sets its detect threshold 5 uA above the null.

```
 photodiode   bond wire        rgc_pair            gain_stage         limiter          output_buffer
 500 fF, 50 R -- 4.3 nH --> in   main RGC --out_main--> inp    outp --> inp   outp --> inp        detect --> TDC
                                 dummy RGC -out_dummy-> inn    outn --> inn   outn --> inn        sign ----+
                                 (500 fF MIM to vss_pd)   ^      ^                            cal_done     |
                                     offset_dac (code5..0, half, quarter, hyst = detect)          ^        |
 bias (beta multiplier) --> ib of every block         ^                                           |        |
 clk 100 MHz, rst_n ------> kasor_search (SystemVerilog) -- code5..0, half, quarter, cal_done ----+<-------+
```

The channel is analog IP: six leaf cells drawn as xschem schematics on the kit's devices, a SPICE hierarchy that joins them, and the search logic in synthesisable SystemVerilog. The core, the RGC pair and the gain stage, is drawn in Magic by layout/core.tcl, and every bench simulates it from its extracted layout. The other four cells are simulated from their schematics. A real-number SystemVerilog model of the channel, with its parameters taken from block runs at each corner, lets a chip team run the channel in its own logic benches. Everything here is judged by the sign-off command `signoff`, and the product datasheet is doc/datasheet.md.

## How it works

The input stage is a regulated cascode (RGC). A common-gate NMOS takes the photodiode current at its source, and a local booster amplifier drives its gate, so the input resistance is 1/(gm1 (1 + RB gmB)), about 120 Ohm at typical. That keeps the input pole of the photodiode's 500 fF far above the signal band. A matched dummy RGC, whose input is loaded by a 500 fF MIM capacitor and 50 Ohm like the photodiode, makes the chain pseudo-differential from the first node, so supply and ground disturbances arrive as common mode.

The front end has a quiet ground of its own, `vss_pd`, bonded beside the photodiode's anode. The input devices of both RGCs (the common-gate device, the booster and the input sink, and the sinks' reference mirror) have their sources and bodies on it, in a deep n-well, and the dummy's capacitor returns to it. The RGC holds `in` a VGS above this ground, so the on-chip ground's ringing from the TDC logic no longer drives current through the photodiode's capacitance. rgc_pair holds the input's bond pad plate over a shield on `vss_pd` and its ESD clamps (off MOS devices to vss and vdd), and the same pad and clamps on the dummy input, drawn as mirror images, so the two inputs stay balanced whatever the chip puts around the channel. The deep n-well sits on vdd_rgc, and its junction to the p-well (about 0.38 pF at typical) is carried in the channel's netlist beside the cell, for the part that the extraction leaves out.

Light pulls current out of `in`, so `out_main` falls. A resistive-feedback differential stage sets the transimpedance (about 71 dBOhm to its outputs). A 62 fF MIM across each feedback resistor limits its band to what a 4 ns pulse needs (about 320 MHz at typical), which keeps the noise and the ground ringing near 600 MHz out of the comparator. A two-stage resistor-loaded limiter adds about 30 dB, and the output buffer's differential to single-ended stage and inverters give a full-swing edge. MIM capacitors across both limiter stages (50 and 100 fF) keep the analog supplies' ringing near 1.5 GHz, which reaches the gain stage's output through the unequal inputs of the main and dummy RGC, from toggling the comparator. `sign` and `detect` come from the same full-swing node, and `detect` is gated low until `cal_done`, so the edge the search calibrates is the edge the TDC sees. Every block is DC coupled, because the search reads the limiter's sign at DC.

The offset DAC steers binary-weighted current sinks between the gain stage's two inputs. Its correction against the light is I_corr = (code - 26.5 - half / 2 - quarter / 4) x LSB, with an LSB of 0.5 uA. A zero offset nulls at code 27 with `half` asserted, and codes 0 to 53 cover plus and minus 13.25 uA with room for the 10 LSB threshold step below code 63. The DAC's unit comes from a VBE forced across a wide res_high_po plus a share of the beta multiplier's PTAT current, which makes it flat in temperature and leaves the resistor's process spread. A hysteresis cell steers two LSB (1 uA) toward the light while `detect` is high. It acts only after the whole chain's delay of about 2 ns, so a second, fast hysteresis sits at the decision itself: one gate after the buffer's full-swing node, `hold` steers 20 uA out of one side of the limiter's first stage and pulls the buffer's first stage down, which lowers the trip by 1.2 to 1.8 uA at the input over the corners within a few hundred picoseconds. Both act only while `detect` is high, and `detect` stays low until calibration ends, so the search and the rising trip that it calibrates are untouched. Together they put the falling trip 2.05 to 2.98 uA below the rising one over the corners (the model runs of doc/model-runs.md), and a pulse that crosses the threshold slowly, or just reaches it, gives one edge.

After `rst_n` rises, `kasor_search` runs a successive-approximation search over seven bits, with the quarter-LSB cell on during every trial: the six code bits MSB first with `half` asserted, then `half` itself as the last bit. The search thus ends within a quarter of an LSB (0.125 uA) of the null. Because the input noise at the comparator is close to an LSB, each bit is a majority vote of synchronised samples of `sign` taken on both clock edges, and the votes grow as the trials close in on the null: 9, 11, 13, 17, 23 and 31 samples for the code bits and 41 for `half`. The search then drops `quarter`, adds 10 to the code (saturating at 63) and asserts `cal_done` 97 cycles after reset release. The threshold is 10 LSB plus the residual, so it lies within a quarter of an LSB of 10 LSB whatever the offset.

The bias block is a beta multiplier with a start-up branch that draws nothing once the core runs. Each block takes its reference as a current into its own `ib` pin and mirrors it locally, so a later array of channels can share one bias.

## The drawn core

The RGC pair and the gain stage are drawn by layout/core.tcl, one Magic script that places the kit's generated devices and draws every wire itself. `make layout` writes build/layout/rgc_pair.gds and gain_stage.gds, and signoff/core.toml checks both with Magic's and KLayout's DRC, netgen's LVS and a capacitance-only extraction, and runs one row on each block alone. signoff/kasor.toml then simulates every bench with these two cells extracted, while the wire loads between blocks stay in spice/kasor.spice.

| rgc_pair (83.6 x 78.4 um) | gain_stage (40.4 x 65.6 um) |
|---|---|
| ![rgc_pair](doc/figures/layout_rgc_pair.png) | ![gain_stage](doc/figures/layout_gain_stage.png) |

In rgc_pair the input devices sit in one deep n-well whose p-well is `vss_pd`, with the well's n-well ring on vdd. The sinks MS run D A B B A R A B B A D with their reference mirror R in the middle, the boosters MB and the common-gate devices M1 run D A B B A D, and each row has its own tap ring. The dummy's 50 Ohm lies in the same p-well under its 500 fF MIM. The load, booster and probe resistors (RD, RB, RG) sit above the well in their own rings, RD and RB in common centroid from their units and RG side by side between dummies. The two pad plates and their ESD clamps sit at the left and right edges as mirror images, and `in` and the dummy input reach them on metal4 tracks of equal length.

In gain_stage the input pair is one strip of 26 fingers in units of two, ABBA ABBA ABBA, with a dummy finger at each end. The loads and the feedback resistors each run dummy, A, B, B, A, dummy from their series halves, the tail and its diode share a row below, and the two 62 fF MIMs sit side by side at the top. Every group has its own substrate ring inside the cell's ring. The pictures are rendered by scripts/layout_png.py (`make figures`) from the GDS that layout/core.tcl writes.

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
| vdd_rgc, vdd_gain, vdd_lim, vdd_aux | supply | 1.8 V; RGC pair, gain stage, limiter, and bias with DAC and buffer |
| vss | ground | on-chip ground |
| vss_pd | ground | the front end's quiet ground: the RGCs' input devices and the dummy's capacitor; bonded beside the photodiode's anode |

The search logic `kasor_search` has `clk` (100 MHz), `rst_n` (asynchronous, active low), `sign`, and the outputs `code[5:0]`, `half`, `quarter` and `cal_done`. Hold `rst_n` low for at least 0.8 us after the supply passes 1.71 V, so that the bias and the DAC's reference have settled when the search starts.

## Key parameters

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Photodiode model | 500 fF with 50 Ohm in series, 4.3 nH bond wire (Q of 20 at 1 GHz) |
| Detect threshold | 10 LSB above the searched null, 5 uA nominal (4 to 6 uA) |
| Hysteresis while detect is high | 2 LSB at the gain stage's input and 1.2 to 1.8 uA at the comparator, 2.05 to 2.98 uA in all over the corners (make model-runs on commit 1ab2b00) |
| DAC LSB, input referred | 0.484 uA at typical, 0.419 to 0.575 uA over the corners (CI check run of commit a48ef46) |
| Calibration | 97 clock cycles, about 966 ns from reset release at 100 MHz |
| Minimum reset hold | 0.8 us after the supply passes 1.71 V |
| Current budgets at typical | RGC pair 1.2 mA, gain stage 0.8 mA, limiter 1.2 mA, bias with DAC and buffer 0.4 mA |

## Results

Every figure below comes from the CI check run of commit a48ef46: .ci/run on a clean clone with an empty HOME (`signoff run -j 4 signoff/kasor.toml`, build/signoff/kasor/spec/values.csv), and the table was written from that run by scripts/results_table.py. The run simulated rgc_pair and gain_stage from their extracted layouts (capacitance only) and the other cells from their schematics, with ngspice and the kit's models, and the search logic co-simulated from its RTL. The model rows compare the real-number model with those transistors, the logic rows come from Icarus, and the flow rows from the stock OpenROAD flow at the kit's slow and fast Liberty. Rows with a range hold several runs (two supply ramps, or ten mismatch seeds at tt). The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, passives high), ff_cold (1.89 V, -20 C, passives low) and ss_cold (1.71 V, -20 C, passives high). The run's verdict was SIGNOFF FAIL, on one row: the threshold at ss_cold, 3.988 uA against 4 uA, which is now on the pending list with its cause (the design note on the threshold at ss_cold under the sized noise), so the channel is not signed off. The three planted faults (vss_pd tied to vss, the DAC's reference resistor drawn at half its length, and the threshold step that wraps) each failed their row. Because `make test` stops at the first failed sign-off, signoff/core.toml was run on the same commit by `make core` beside it, and passed (SIGNOFF PASS), with its layout fault caught by LVS. The datasheet, doc/datasheet.md, gives the same run as minimum, typical and maximum, with its curves.

| Row | Limit | Unit | tt | ss_hot | ff_cold | ss_cold | 10 samples at tt | Status |
|---|---|---|---|---|---|---|---|---|
| detect_typical | at least 10, at most 10 | pulses | 10 |  |  |  |  | met |
| false_edges_typical | at most 0 | edges | 0 |  |  |  |  | met |
| detect | at least 10, at most 10 | pulses | 10 | 10 | 10 | 10 |  | met |
| false_edges | at most 0 | edges | 0 | 0 | 0 | 0 |  | met |
| early_edges | at most 0 | edges | 0 | 0 | 0 | 0 |  | met |
| calibration_time | at most 1000 | ns | 965.5 | 965.6 | 965.4 | 965.7 |  | met |
| supply_current | at most 7 | mA | 2.502 |  |  |  |  | met |
| current_rgc_pair | at most 1.2 | mA | 0.6509 |  |  |  |  | met |
| current_gain_stage | at most 0.8 | mA | 0.6661 |  |  |  |  | met |
| current_limiter | at most 1.2 | mA | 0.9942 |  |  |  |  | met |
| current_bias_dac_buffer | at most 0.4 | mA | 0.191 |  |  |  |  | met |
| transimpedance | at least 66 | dBOhm | 71.68 |  |  |  |  | met |
| bandwidth | at least 200 | MHz | 326.8 | 255 | 426.2 | 268.5 |  | met |
| residual_offset | at most 0.5 | uA | 0.2189 | 0.0189 | 0.2189 | 0.2189 |  | met |
| residual_offset_mismatch | at most 0.5 | uA |  |  |  |  | 0.0211 to 0.1411 | met |
| threshold | at least 4, at most 6 | uA | 4.619 | 4.171 | 5.533 | 3.988 |  | missed |
| threshold_mismatch | at least 4, at most 6 | uA |  |  |  |  | 4.641 to 5.101 | met |
| offset_untrimmed | reported | uA | 0.0211 | -0.0189 | 0.0611 | -0.0189 |  | reported |
| offset_untrimmed_sigma | reported | uA |  |  |  |  | 1.583 | reported |
| supply_rejection | at most 1 | uA | 0.1965 | 0.4485 | 0.1267 | 0.4351 |  | met |
| supply_rejection_mismatch | at most 1 | uA |  |  |  |  | 0.1214 to 0.2792 | met |
| rgc_phase_margin | at least 45 | deg | 71.99 | 85.21 | 63.55 | 81.21 |  | met |
| gain_phase_margin | at least 45 | deg | 124.5 | 126 | 125 | 124.6 |  | met |
| dac_reference_phase_margin | at least 45 | deg | 65.51 | 68.37 | 62.54 | 71.84 |  | met |
| bias_startup | at least 1 | uA | 19.95 | 19.42 | 21.49 | 15.23 |  | met |
| bias_settling | at most 5 | us | 0 to 0.05164 | 0 to 0.008893 | 0 to 0.07537 | 0 to 0.2341 |  | met |
| model_delay | at most 0.3 | ns | 0.0128 | 0.0103 | 0.0206 | 0.0044 |  | met |
| logic_bench | at most 0 | failures | 0 |  |  |  |  | met |
| logic_checks | at least 64 | checks | 755 |  |  |  |  | met |
| reset_unknowns | at most 0 | outputs | 0 |  |  |  |  | met |
| flow_violations | at most 0 | violations | 0 |  |  |  |  | met |
| flow_setup_slack | at least 0 | ns | 1.375 |  |  |  |  | met |
| flow_hold_slack | at least 0 | ns | 0.099 |  |  |  |  | met |
| walk | at most 1 | ns | 0.7517 | 0.8377 | 0.7108 | 0.75 |  | met (stretch) |
| input_noise | at most 400 | nA | 223.8 | 199.9 | 257.9 | 177.8 |  | met (stretch) |
| bias_settled_at_reset | at most 0.8 | us | 0 to 0.05164 | 0 to 0.008893 | 0 to 0.07537 | 0 to 0.2341 |  | met |
| reference_at_reset | at most 2 | % | 0.2706 | 0.1933 | 0.3405 | 0.1934 |  | met |
| threshold_window_low | at least 4 | uA | 4.717 | 4.085 | 5.608 | 4.102 |  | met |
| threshold_window_high | at most 6 | uA | 4.959 | 4.295 | 5.896 | 4.312 |  | met |
| threshold_window_low_mismatch | at least 4 | uA |  |  |  |  | 4.446 to 4.914 | met |
| threshold_window_high_mismatch | at most 6 | uA |  |  |  |  | 4.674 to 5.166 | met |
| dac_lsb | reported | uA | 0.4838 | 0.419 | 0.5752 | 0.4207 |  | reported |
| pulse_threshold | at most 0.5 | uA | 0 | 0.16 | 0 | 0.16 |  | met |
| ground_transfer | reported | nA/mV | 661.5 | 790.8 | 455.6 | 829.1 |  | reported |
| ground_at_comparator | reported | nA/mV | 4.859 | 4.448 | 9.409 | 4.943 |  | reported |
| input_noise_gain_stage | reported | nA | 464.6 | 422.5 | 505.1 | 369.1 |  | reported |
| edges_per_pulse | at most 1 | edges | 1 | 1 | 1 | 1 |  | met |
| edges_between_pulses | at most 0 | edges | 0 | 0 | 0 | 0 |  | met |
| edges_clear_pulses_missed | at most 0 | pulses | 0 | 0 | 0 | 0 |  | met |
| injected_noise | reported | nA | 398.6 | 398.6 | 399.6 | 397.9 |  | reported |
| model_dac_lsb | at least 0.4, at most 0.6 | uA | 0.4836 | 0.4183 | 0.5745 | 0.4203 |  | met |

Transimpedance and bandwidth from the schematics, beside the extracted figures above, come from `signoff sim signoff/kasor.toml ac --schematic` at each corner on commit 1ab2b00, whose cells are those of the run above:

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| transimpedance, schematic (dBOhm) | 71.68 | 73.00 | 70.16 | 72.60 |
| transimpedance, extracted (dBOhm) | 71.68 | 72.97 | 70.20 | 72.55 |
| bandwidth, schematic (MHz) | 346.3 | 267.9 | 455.0 | 283.3 |
| bandwidth, extracted (MHz) | 326.8 | 255.0 | 426.2 | 268.5 |

The threshold is 10 LSB plus the residual. Without noise the search leaves the residual within a quarter of an LSB, so the rows threshold_window_low and threshold_window_high judge the 10 LSB step less and plus a quarter LSB at every corner. The LSB spreads from 0.419 uA (ss_cold) to 0.575 uA (ff_cold), which leaves 0.2 uA or less between 10 LSB and the threshold row's ends at the extreme corners. Every noisy run (detect, trim, edges, pulse) injects a seeded current at the input, sized from its own noise run's transfer so that 400 nA rms reaches the comparator (the channel's own is 178 to 258 nA there), and measures it in the dark at the comparator before it starts (injected_noise; 383 to 415 nA over every run of the trim bench). With that noise the search decided code bit 0 wrong at the ss_cold run's seed, which put its threshold under 4 uA; the model runs give the chance of that as 3.3% at ss_cold and 4.4% at ss_hot (doc/model-runs.md). The edge rows count every rising edge of detect for pulses of 1.1 and 1.5 times the threshold and for ramps of 10 to 30 ns, with the aggressor and the noise: one edge per pulse at every corner. The pulse_threshold row is the shift of the threshold that 4 ns pulses meet with the aggressor running, from the static one, to the ladder's 0.08 uA step. The ground rows report the on-chip ground's transfer to the input up to 2 GHz: referred by the gain at each frequency it peaks at 2 GHz, far outside the band, and referred by the low-frequency gain, as the comparator sees it, it is 4.4 to 9.4 nA per mV, against 10.5 to 21.3 before the input's pad and clamps moved into rgc_pair.

The crossings of the specification's ranges were run once outside CI (`make crossings`, doc/crossings.md, on commit 6b3c884, whose cells are those of the run above). Every block works at every crossing, and the references settle within 0.22 us of 1.71 V at every crossing, where the ff, 1.89 V, 85 C crossing with the passives high took 7.9 us before the bias's PMOS mirror was cascoded. The threshold and its window rows missed over mismatch (3.82 uA at ss_hot and 6.04 uA at ff_cold) and are on the pending list. The output buffer's delay gave no value there, because its block bench's release step no longer cleared the fast hysteresis; the bench is mended and gives 0.81 to 1.14 ns at the six crossings run alone, and that too is on the pending list until the next crossings run. The detect rows over three mismatch seeds at ss_hot and ff_cold gave ten hits and no false edge in every run. The design failures met so far, with their causes and fixes, are in doc/notes, and the reviews of the plan, of the first channel and of the drawn channel are in doc/design_review.rst.

## The search logic

`kasor_search` is checked in Icarus by two benches of signoff/kasor.toml, described in doc/logic-bench.md. The `logic` bench runs the search around the real-number model over offsets across the DAC's range and past both ends, nulls 0.2 and 0.8 LSB above a code, the step's saturation at 63, an unknown and a noisy sign, resets in the middle of the search, and a sign driven sample by sample, on both clock edges, to check the majority of every trial's vote (9 to 41 samples). It compares every calibration with an ideal search of its own and prints its checks and failures. The `reset` bench checks every output for an unknown after reset. The `flow` bench takes the logic through the stock OpenROAD flow on sky130_fd_sc_hd with the kit's slow and fast Liberty and a 5% derate (flow/README.md), and prints the router's violations and the worst setup and hold slack. In the transistor benches (detect, trim, edges, pulse) the same RTL runs beside the channel in ngspice's d_cosim, built by Verilator through ngspice's vlnggen (`make rtl`), with the wrapper benches/logic/kasor_search_cosim.v.

## The model for a chip team

model/kasor_model.sv has the channel's pins, with the photodiode current as a real in amperes, and reads like its equations: the input current less the channel's trip and the DAC's correction, times the transimpedance, through two poles, to a comparator whose edge reaches `sign` and `detect` after the limiter's delay, with both hysteresis cells while `detect` is high: the DAC's at the input and the fast one at the comparator (FAST_HYSTERESIS_A, which the model bench measures by sweeping the light up through the trip and back down). The model bench (`model` in signoff/kasor.toml, scripts/model.py) takes every parameter from block runs on transistors at its own corner, runs the model and the transistors on the same 10 uA pulse, and prints the difference of their detect delays. The parameters of the four corners are kept as macros in model/kasor_model_corners.svh, so a bench picks a corner in the instance:

```systemverilog
`include "kasor_model_corners.svh"
kasor_model #(`KASOR_MODEL_SS_HOT, .NOISE_A(`KASOR_MODEL_NOISE_A_SS_HOT), .SEED(3)) channel (
    .in(photo_current), .code(code), .half(half), .quarter(quarter),
    .cal_done(cal_done), .sign(sign), .detect(detect));
```

Compile it with `iverilog -g2012 -I model model/kasor_model.sv rtl/kasor_search.sv` and the bench. model/README.md lists what the model leaves out, chiefly supply and ground pickup and power-up. `make model-runs` uses the model for what is too long for the transistors: 2048 calibrations at each corner over offsets and noise seeds, recorded in doc/model-runs.md.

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

CI runs .ci/run, which installs the Debian packages it uses, calls `make test`, and prints the wall and CPU time whatever the verdict. `make test` runs the sign-off on four cores at a time (SIGNOFF_JOBS), since runs that share this 8-core machine slow each other (eight at once took about twice the CPU time of the same runs alone). The CI check run of commit a48ef46 took 125 minutes with the crossings run sharing the machine and stopped at its failed sign-off (the threshold at ss_cold, now pending) before printing its CPU time. Its run folders add up to 456 minutes of single-threaded runs, and its trim run at tt took 14.4 minutes there against 7.0 alone, so CI alone needs roughly 240 CPU-minutes, over the 110 that a two-core machine needs to finish within 120 minutes; this is on the pending list (ci_cpu_time) with the design note on CI's CPU time. Most of it is the trim bench (14 runs, each a noise probe, a search co-simulated with the logic under the aggressor and the noise, and a static sweep) and the detect bench (4 runs from power-up). The table below, written by scripts/bench_times.py from that run's folders, gives each bench's runs timed from their first file to their last, under that load:

| Bench | Group | Runs | Minutes in all | Longest run (minutes) |
|---|---|---|---|---|
| trim | spec | 14 | 203.3 | 15.9 |
| detect | spec | 4 | 130.9 | 34.6 |
| edges | spec | 4 | 28.7 | 7.7 |
| pulse | spec | 4 | 27.4 | 7.4 |
| walk | spec | 4 | 15.3 | 4.6 |
| model | spec | 4 | 10.7 | 3.0 |
| dac_reference_half_length | faults | 1 | 9.0 | 9.0 |
| psrr | spec | 14 | 8.4 | 0.9 |
| flow | spec | 1 | 7.6 | 7.6 |
| startup | spec | 8 | 5.2 | 1.2 |
| loop | spec | 4 | 2.6 | 0.8 |
| vss_pd_tied_to_vss | faults | 1 | 1.9 | 1.9 |
| noise | spec | 4 | 1.4 | 0.4 |
| ac | spec | 4 | 1.4 | 0.4 |
| threshold_step_wraps | faults | 1 | 0.9 | 0.9 |
| logic | spec | 1 | 0.9 | 0.9 |
| reset | spec | 1 | 0.0 | 0.0 |
| all | | 74 | 455.7 | 34.6 |

signoff/core.toml, run by `make core` on the same commit, took under a minute of runs (block_rgc_pair 0.2, block_gain_stage 0.2, its layout fault 0.1) besides its DRC, LVS and extraction.

While a block is designed, one bench at one corner is run with `signoff sim signoff/kasor.toml BENCH --corner tt`. The block benches under benches/blocks are listed in the configuration for that use and are not run by `signoff run signoff/kasor.toml`. signoff/core.toml runs two of them on the extracted rgc_pair and gain_stage alone.

## Open items

signoff/pending holds one row of the specification that the CI check run missed, two project targets, and findings from runs outside CI, none of them mended yet. No part of the specification is left unbuilt.

| Item | Finding |
|---|---|
| kasor:spec:threshold | 3.988 uA at ss_cold against 4 uA: with the injected noise reaching the comparator in full, the search decided code bit 0 wrong at that corner's seed, and the LSB at ss_cold puts 10 LSB only 0.2 uA above the row's end |
| ci_cpu_time | CI needs roughly 240 CPU-minutes alone, over the 110 that a two-core machine allows |
| injected_noise_short | the noise measured at the comparator was 383 to 399.6 nA in several runs, inside the 5% that fails a run but under its 400 nA target |
| crossings_threshold_mismatch | over ten mismatch seeds the threshold reaches 3.82 uA at ss_hot and 6.04 uA at ff_cold (make crossings) |
| crossings_buffer_delay | the crossings run gave no value for the buffer's delay, because its block bench's release step no longer cleared the fast hysteresis; the mended bench gives 0.81 to 1.14 ns at the six crossings run alone |
| model_runs_threshold_noise | with 400 nA rms at the comparator, 2048 model calibrations a corner put the threshold under 4 uA in 4.4% at ss_hot and 3.3% at ss_cold, and over 6 uA in 2.1% at ff_cold (make model-runs) |

The references' settling at the crossing of ff, 1.89 V and 85 C with the passives high (7.9 us before), and the RGC's headroom rows at the crossings, which gave no value before, are mended: the crossings run of commit 6b3c884 settles every crossing within 0.22 us and gives 0.52 V or more across M1 and 0.63 V or more across the sink.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the six leaf schematics (xschem) |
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
