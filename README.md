# Kasor

Kasor is the photodiode receiver channel of a direct time-of-flight sensor, on SKY130. It turns a photodiode current pulse of 10 uA into a 1.8 V CMOS edge for the on-chip time-to-digital converter (TDC), with 200 MHz of bandwidth while the TDC and readout logic switch beside it. At power-up, before the first laser shot, it cancels its own offset with a successive-approximation search and then sets its detect threshold 5 uA above the null.

```
 photodiode   bond wire        rgc_pair            gain_stage         limiter          output_buffer
 500 fF, 50 R -- 4.3 nH --> in   main RGC --out_main--> inp    outp --> inp   outp --> inp        detect --> TDC
                                 dummy RGC -out_dummy-> inn    outn --> inn   outn --> inn        sign ----+
                                 (500 fF MIM to vss_pd)   ^      ^                            cal_done     |
                                                  offset_dac (code5..0, half)                     ^        |
 bias (beta multiplier) --> ib of every block         ^                                           |        |
 clk 100 MHz, rst_n ------> kasor_search (SystemVerilog) -- code5..0, half, cal_done -------------+<-------+
```

The channel is analog IP: six leaf cells drawn as xschem schematics on the kit's devices, a SPICE hierarchy that joins them, and the search logic in synthesisable SystemVerilog. Everything here is judged on transistors by the sign-off command `signoff`, from the schematics. Nothing is drawn yet.

## How it works

The input stage is a regulated cascode (RGC). A common-gate NMOS takes the photodiode current at its source, and a local booster amplifier drives its gate, so the input resistance is 1/(gm1 (1 + RB gmB)), about 120 Ohm at typical. That keeps the input pole of the photodiode's 500 fF far above the signal band. A matched dummy RGC, whose input is loaded by a 500 fF MIM capacitor and 50 Ohm like the photodiode, makes the chain pseudo-differential from the first node, so supply and ground disturbances arrive as common mode. The dummy's capacitor returns to its own pin `vss_pd`, which is bonded beside the photodiode's anode.

Light pulls current out of `in`, so `out_main` falls. A resistive-feedback differential stage sets the transimpedance (about 71 dBOhm to its outputs), a two-stage resistor-loaded limiter adds about 30 dB, and the output buffer's differential to single-ended stage and inverters give a full-swing edge. `sign` and `detect` come from the same full-swing node, and `detect` is gated low until `cal_done`, so the edge the search calibrates is the edge the TDC sees. Every block is DC coupled, because the search reads the limiter's sign at DC.

The offset DAC steers binary-weighted current sinks between the gain stage's two inputs. Its correction against the light is I_corr = (code - 26.5) x 0.5 uA, so a zero offset nulls at code 26.5 and codes 0 to 53 cover plus and minus 13.25 uA with room for the 10 LSB threshold step below code 63. While `half` is asserted the DAC moves half an LSB toward the light, so each trial compares the offset with the code less half an LSB and the search ends within a quarter of a microampere of the null. The DAC's unit comes from a VBE forced across a wide res_high_po plus a share of the beta multiplier's PTAT current, which makes it nearly flat in temperature and leaves the resistor's process spread.

After `rst_n` rises, `kasor_search` waits 8 cycles, then decides the six bits MSB first. Each bit takes a majority of nine synchronised samples of `sign`, 20 to 100 ns after the trial is applied, because the input noise is close to an LSB. The search then drops `half`, adds 10 to the code (saturating at 63) and asserts `cal_done` 87 cycles after reset release.

The bias block is a beta multiplier with a start-up branch that draws nothing once the core runs. Each block takes its reference as a current into its own `ib` pin and mirrors it locally, so a later array of channels can share one bias.

## Signal interface

| Pin | Direction | Description |
|---|---|---|
| in | input | photodiode cathode, through the bond wire; light pulls current out of it |
| detect | output | CMOS, high while the input current exceeds the threshold; low until cal_done |
| sign | output | full-swing comparator output, read by the search logic |
| cal_done | input | from the search logic; enables detect |
| code5 .. code0 | input | offset DAC code from the search logic |
| half | input | half-LSB cell, asserted during the search |
| vdd_rgc, vdd_gain, vdd_lim, vdd_aux | supply | 1.8 V; RGC pair, gain stage, limiter, and bias with DAC and buffer |
| vss | ground | on-chip ground |
| vss_pd | ground | return of the dummy's capacitor, bonded beside the photodiode's anode |

The search logic `kasor_search` has `clk` (100 MHz), `rst_n` (asynchronous, active low), `sign`, and the outputs `code[5:0]`, `half` and `cal_done`. Hold `rst_n` low for at least 0.8 us after the supply passes 1.71 V, so that the bias and the DAC's reference have settled when the search starts.

## Key parameters

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Photodiode model | 500 fF with 50 Ohm in series, 4.3 nH bond wire (Q of 20 at 1 GHz) |
| Detect threshold | 10 LSB above the searched null, 5 uA nominal (4 to 6 uA) |
| DAC LSB, input referred | 0.485 uA at typical |
| Calibration | 87 clock cycles, 870 ns at 100 MHz |
| Minimum reset hold | 0.8 us after the supply passes 1.71 V |
| Current budgets at typical | RGC pair 1.2 mA, gain stage 0.8 mA, limiter 1.2 mA, bias with DAC and buffer 0.4 mA |

## Results

RESULTS

## Using it

The project needs the sign-off command `signoff` (installed on the design machines), ngspice 45 with its d_cosim code model and Icarus Verilog 13 with libvvp, xschem, the sky130A PDK under `PDK_ROOT` (default /opt/pdk), GNU make and Python 3.11 or newer. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending.

| Command | What it does |
|---|---|
| `make` | writes the cells' netlists with xschem, compiles the search logic, and runs the detect bench at typical (`signoff sim signoff/kasor.toml detect --corner tt`), printing its figures |
| `make test` | builds everything from source, runs the tests of the project's own measurements, runs `signoff run signoff/kasor.toml` whole, and prints the pending list |

CI runs .ci/run, which installs the Debian packages it uses and calls `make test`. CI_TIME

While a block is designed, one bench at one corner is run with `signoff sim signoff/kasor.toml BENCH --corner tt`. The block benches under benches/blocks are listed in the configuration for that use and are not run by `signoff run`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the six leaf schematics (xschem) |
| spice/kasor.spice | the channel's hierarchy, with estimated wire loads |
| rtl/kasor_search.sv | the search logic |
| benches/ | the specification's benches (ngspice decks and shared parts), and block benches in benches/blocks |
| scripts/ | the detect bench's edge count, the trim bench, and the results table |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurements, their cases, and the planted faults |
| doc/ | the design review and the notes on design failures |
