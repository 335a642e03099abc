Design review
=============

The plan of Kasor was reviewed before any circuit was drawn, by working concrete cases through it:
headroom, range and stability at the worst corner, the search's sequences, and the CPU time of the
longest run. The findings below are hand estimates made from the plan and the kit's model files. A
second reading of the plan and the specification later added the cases C1 to C6. Each row gives the
failing case, how serious it is, what was changed, and the row, test or run that covers it now.
"Pending" names the part that will cover a finding once it is built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DAC unit mirrored from the beta multiplier moves as 1/(mu R) or T/R. At ss_cold the LSB
       drops to 0.57 to 0.76 of typical, so the 10 LSB step gives 2.9 to 3.8 uA, below the
       threshold row's 4 uA. The fast and hot crossing goes over 6 uA.
     - serious
     - offset_dac takes its unit from a VBE plus the beta multiplier's PTAT term, forced across a
       wide res_high_po, so only the resistor's spread remains.
     - threshold and threshold_mismatch rows (trim bench, every corner); the crossings run.
   * - R2
     - With the half cell adding current in the same direction as the code, each trial tests
       code + LSB/2, and removing it leaves up to 0.75 uA of residual for half of all offsets.
     - serious
     - While ``half`` is asserted the DAC moves LSB/2 toward the light.
     - residual_offset rows (trim); the static search test on an ideal comparator; logic bench
       cases at 0.2 and 0.8 LSB above a code.
   * - R3
     - With the dummy's 500 fF returned to on-chip vss, 20 mV between that ground and the
       photodiode's anode at 100 MHz puts 6.3 uA into the main input alone.
     - serious
     - The dummy's MIM, with a 50 Ohm res_high_po matching the photodiode's series resistance,
       returns to its own pin ``vss_pd``, bonded beside the anode. The supply rejection bench tones
       vss against the bench ground as well as the vdd pins.
     - supply_rejection rows (psrr); detect rows with the aggressor.
   * - R4
     - With the null of a zero offset at code 31.5, the whole 10 LSB step fits only up to an
       offset of +10.75 uA. At +13 uA the step saturates after 5 codes and the threshold is 2.5 uA.
     - serious
     - A fixed 5 LSB cell against the light moves the null to code 26.5, so codes 0 to 53 cover
       plus and minus 13.25 uA.
     - threshold_mismatch row; the static search test at the range ends; logic bench cases at
       the range ends and with the step saturated.
   * - R5
     - The 3 uA offset sigma counted one 300 uA branch only. The load resistors and the gain pair
       also refer to the input, and three 1% terms give 5.2 uA.
     - serious
     - Three terms of 1.7 uA: RD of at least 25 um2, input sinks of at least 30 um2, a gain-pair
       offset sigma of at most 2.4 mV.
     - residual_offset_mismatch and offset_untrimmed_sigma rows (trim, 10 seeds).
   * - R6
     - Five references through 1:10 mirrors, the bias core, the DAC and a crowbar allowance
       come to at least 460 uA on vdd_aux, over the 0.4 mA budget.
     - serious
     - 1:20 local mirrors, a 20 uA core, each block planned at 85 to 90% of its budget.
     - current_bias_dac_buffer row (detect).
   * - R7
     - The detect run releases reset about 1 us after the ramp while the bias may take 5 us to
       settle, so the search could run on a settling bias.
     - minor
     - The bias is designed to settle within 0.5 us, and the detect bench prints the reference
       current's error at reset release.
     - detect bench figure; see also C6.
   * - R8
     - Near balance ``sign`` sits between the rails, and a bridge reports an unknown that can be
       copied into a code bit.
     - minor
     - Both bridge thresholds at half the supply; the logic takes anything but a clean 1 as 0.
     - detect bench; logic bench cases with sign unknown and floating; reset test.
   * - R9
     - The detect run holds about 260 transistors with supply loops ringing every 5 ns, and
       faults rerun their rows at every corner, which the first CI estimate did not count.
     - minor
     - One detect run at tt is timed before the CI plan is fixed, and circuit faults aim at short
       benches.
     - CI time recorded in the README.
   * - R10
     - A 26.5 LSB pre-offset added to steering cells that already give (code - 31.5) x 0.5 uA puts
       the null at code 58, so the step saturates and offsets above +2.75 uA rail the search.
     - serious
     - One transfer function, I_corr = (code - 26.5) x 0.5 uA against the light, with a fixed
       cell of 5 LSB, not 26.5.
     - threshold rows; the trim bench prints the searched code.
   * - R11
     - The DC-coupled limiter rests near 1.38 V and swings about 0.22 V for 5 uA of overdrive. A
       plain inverter never switches there, so the search rails and no pulse is detected.
     - serious
     - output_buffer has an ``ib`` pin and a differential to single-ended first stage resting
       near the inverter threshold.
     - detect_typical and detect rows; current_bias_dac_buffer row.
   * - R12
     - A cal_done gate early in the inverter chain has its own switching point, which moves the
       detect threshold about 1 uA away from the trip the search calibrated.
     - minor
     - ``sign`` and ``detect`` come from one full-swing node, and the gate follows it.
     - threshold rows, measured at that node.
   * - R13
     - At 400 nA rms of input noise a single sample decides the last bits by noise.
     - minor
     - The detect bench adds seeded input noise of 400 nA rms. The plan's majority of three on
       bits 2 to 0 was not enough once the trim bench ran the search with that noise (see the
       note on search decisions), so every bit now takes a majority of nine samples, and
       calibration takes 87 cycles.
     - calibration_time and detect rows; residual rows, whose trim search runs with the same
       noise; logic bench cases with 400 nA rms of noise in the model.

Cases from the second reading
-----------------------------

Of the six cases, C1 and C5 did not hold for the plan: its ``vss_pd`` pin already returns the
dummy's capacitor beside the photodiode (R3), and its fixed 5 LSB cell already centres the null at
code 26.5 (R4 and R10). The four that held are below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C2
     - The residual was to be measured at a code found by a static search without the aggressor,
       while the logic latches its code from clocked samples taken with the aggressor running. A
       disturbance that is the same at every sample, or a bit period too short to settle, shifts
       the latched code and no row sees it.
     - serious
     - The trim bench runs the logic in Icarus as a transient, with the aggressor, the supply
       network and the seeded input noise, and measures the residual and threshold statically at
       the code it latched. The static search is still printed beside it.
     - residual_offset and threshold rows and their mismatch rows (trim).
   * - C3
     - The aggressor toggles on the 100 MHz bench clock and the pulses come every 40 ns, so all
       ten pulses meet it at the same phase and ten hits are one case repeated.
     - serious
     - After the search the detect bench clocks the aggressor at 102.5 MHz, so the ten pulses meet
       ten phases a tenth of a period apart.
     - detect_typical and detect rows.
   * - C4
     - A signed residual meets a row with only a maximum when it is negative, whatever its size.
     - serious
     - The trim bench prints residual_ua as a magnitude (and the signed value beside it). The
       half cell's direction, toward the light, is part of the DAC's definition.
     - residual_offset rows.
   * - C6
     - Nothing tells the user how long to hold reset after power-up. Released before the bias
       settles, the search latches a code that is wrong once the bias has settled.
     - minor
     - The datasheet asks for ``rst_n`` to be held low for at least 0.8 us after the supply passes
       1.71 V, and the detect bench releases it at that minimum. The bias must settle within it.
     - bias settling figure of the startup bench; the reference error at reset release printed
       by the detect bench.

Findings of the review of the first channel
-------------------------------------------

The channel as first built at typical was reviewed by reading its netlists, benches and waveforms,
with short simulations at one corner to confirm the serious cases. D9 (background light after
calibration, and the reset hold that the logic does not enforce) is answered in the datasheet's
application notes, whose table gives the largest change of background light that keeps the
threshold within its row, from the trim runs at every corner and seed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The threshold is 10 LSB plus a residual anywhere within half an LSB. 10 LSB was 4.12 uA at
       ss_hot and 5.88 uA at ff_cold, so the threshold row held only because each corner's
       residual fell on the helpful side. With 0.45 uA more offset at ff_cold it was 6.10 uA.
     - serious
     - The search gained a seventh step: the quarter-LSB cell is on during every trial and the
       half cell is decided as the last bit, so the residual lies within a quarter of an LSB. The
       DAC unit's temperature coefficient was flattened (0.4827 to 0.4815 uA from -20 to 85 C at
       tt). The unit follows the resistor corner a little more steeply than 1/R, through the bias
       current, so the LSB spreads by 1.38 over corners and crossings against the 1.43 that the
       threshold row allows; it is set at 0.483 uA at tt, in the middle of that window (0.41 to
       0.585 uA). The trim bench prints the LSB at every corner.
     - threshold_window_low and threshold_window_high rows (trim, every corner and ten seeds);
       dac_lsb reported; crossings run, where one of ten mismatch seeds at ff_cold still reaches
       6.03 uA (pending).
   * - D2
     - The RGC held ``in`` a VGS above the on-chip vss, so the ground's ringing drove current
       through the photodiode's 500 fF and the dummy's MIM, whose corner values differ. A 10 mV
       vss tone referred to 1.0 uA at 1.1 GHz at ss_hot. It was the path behind the residual at
       ss_hot and the supply rejection of 0.55 to 0.63 uA at the corners.
     - serious
     - The input devices of both RGCs (M1, MB, MS and the reference mirror) have their sources
       and bodies on ``vss_pd``, in a deep n-well in the layout. The supply rejection bench prints
       the ground's transfer to the input up to 2 GHz, and a pulse bench measures the threshold
       that 4 ns pulses meet with the aggressor running.
     - supply_rejection rows; ground_transfer and ground_at_comparator reported; pulse_threshold
       row (every corner); residual rows.
   * - D3
     - The benches injected 400 nA rms while the channel's own noise was 556 to 946 nA, and the
       chain's 0.9 to 1.3 GHz of bandwidth also passed the ground ringing near 600 MHz.
     - serious
     - CF (62 fF MIM) across each Rf band-limits the gain stage to 256 to 428 MHz over the
       corners, extracted. The noise bench integrates at the comparator's input (the limiter's
       output) and prints the gain-stage figure beside it. The detect and trim benches run the
       noise bench first and inject the channel's own noise at that corner, never less than
       400 nA (it is 269 to 366 nA, so the floor applies).
     - input_noise (stretch) and input_noise_gain_stage (reported); bandwidth row on the
       extracted core; residual and false-edge rows with the sized injection; walk (stretch).
   * - D4
     - The DAC's reference loop had no stability row, only a one-off probe on an edited netlist.
     - serious
     - A probe resistor in the loop, as RG is in the RGC, and its phase margin in the loop bench.
     - dac_reference_phase_margin (loop, every corner).
   * - D5
     - With no hysteresis, two pulses at ff_cold re-crossed the threshold on their rising edge.
     - minor
     - A hysteresis cell in the DAC steers four LSB (2 uA at tt) toward the light while
       ``detect`` is high. Since ``detect`` is low until cal_done, the search and the rising trip
       are untouched, and the falling trip is four LSB lower. The threshold rows are measured with cal_done high.
     - false_edges rows (detect, every corner); threshold rows.
   * - D6
     - Supply rejection was judged at the null, not at the decision point, where the vss tone
       referred to 0.76 uA at ff_cold against 0.63 printed.
     - minor
     - The bench balances the limiter at the threshold code by setting the input to its trip, and
       prints the worse of the null and the decision point.
     - supply_rejection rows.
   * - D7
     - No pad or ESD load sat on ``in``, while 100 fF of ESD to vdd alone would inject about
       1.3 uA from a 20 mV supply tone.
     - minor
     - The benches carry the bond pad's plate (43 fF over a shield on ``vss_pd``) and off MOS
       clamps to vss and vdd on ``in``, and rgc_pair mirrors them on the dummy input. The kit's
       ESD diode models were tried first and are unusable in ngspice (see the note on them).
     - supply_rejection rows; residual rows.
   * - D8
     - ac, psrr, noise and loop took their code from a noiseless static search that can differ from
       the latched one, without saying so, and the start-up bench loaded each reference with one
       diode.
     - minor
     - Each small-signal bench says that it uses the static search's code. The start-up bench
       ramps the whole channel, so every reference is loaded by its own block.
     - the benches themselves; bias_startup and bias_settling rows.
   * - D10
     - Magic draws res_high_po only at the kit's widths, and three resistors of the core were
       sized at other widths.
     - minor
     - RPD is two 5.73 um units in parallel, Rf 1.41 um wide and RL 2.85 um wide, each as two
       series halves of the same value, RB as two series halves and RD as two parallel units,
       so that every pair can be drawn in common centroid. RG and RPD are at L 0.51, the
       shortest that passes Magic's rules.
     - lvs of signoff/core.toml.

Findings of the review of the drawn channel
-------------------------------------------

The channel with its core drawn, its model, the logic's flow and the datasheet was reviewed by
reading the written netlists, the extracted rgc_pair, the benches and scripts, and by driving the
channel with its search, the aggressor and the injected noise through pulse shapes that the other
benches do not use. The fixes below were checked first at tt and then at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Detect and trim put a seeded current on the input with the channel's own noise (at least
       400 nA) as its sigma, held for 1 ns. Its power spreads past 1 GHz, so only about 287 nA
       rms reached the comparator at tt, and the model's noise had the same error.
     - serious
     - The noise bench writes the comparator's transfer, and the source's sigma is the target
       over the share of a held source that this transfer passes (558 to 689 nA over the
       corners). A probe in every noisy bench runs the channel dark at its null with that source
       for 1 us, measures the rms at the limiter's output referred by the low-frequency gain, and
       fails the run when it is more than 5% short. The model scales its drawn noise by the same
       share of its own poles.
     - injected_at_comparator_na printed by every detect, trim, edge and pulse run (383 to 415 nA
       against 400 in the CI check run of commit a48ef46); injected_noise reported; the model runs
       of commit 1ab2b00.
   * - E2
     - The pad plate and ESD clamps of ``in`` sat only in the benches, while their mirrors on the
       dummy were in rgc_pair. Without them the ground pickup at the comparator rose from 12.2 to
       39 nA/mV at tt.
     - serious
     - rgc_pair holds both pads (4.5 um MIM plates over vss_pd) and both pairs of clamps, drawn as
       mirror images with equal input tracks, and the benches carry none of their own.
     - supply_rejection and ground rows (psrr): ground pickup at the comparator 4.45 to
       9.41 nA/mV over the corners in the CI check run of commit a48ef46, against 10.5 to
       21.3 nA/mV in the CI run of commit 1147686; lvs of signoff/core.toml.
   * - E3
     - The extracted rgc_pair held 183 fF from vdd to vss_pd for the p-well to deep n-well
       junction, where the kit's junction model gives 382 fF at tt (295 to 468 fF over the
       corners).
     - moderate
     - Magic's rules count the junction as a flat 120 aF/um2 and no device of the extraction
       covers it, so the channel's netlist carries the rest as a capacitor beside rgc_pair that
       follows the kit's process factor for this junction. The kit's own diode model stopped the
       edge bench with a time step too small. The well stays on vdd_rgc: tied to vss_pd or vss,
       the ground pickup at the comparator rose by 2.8 to 9 times in the psrr bench.
     - ground_at_comparator and ground_transfer reported, before and after, in the note on the
       pad and the deep n-well.
   * - E4
     - The LSB follows res_high_po (0.416 uA at ss_hot to 0.577 uA at ff_cold), which leaves
       about 1.5% of the threshold row at each end for the residual, mismatch and noise.
     - serious
     - Not mended here, and the LSB is not recentred. The search now spends its votes on the
       last bits (9 to 41 samples on both clock edges), which takes the residuals over 0.5 uA to
       none in 8192 model calibrations with the corrected noise; a trim of the DAC's reference at
       production test is to close the threshold's spread.
     - threshold and threshold window rows (trim); the model runs of commit 1ab2b00 (threshold
       outside 4 to 6 uA in 4.44% at ss_hot, 2.10% at ff_cold, 3.27% at ss_cold); the threshold
       row missed at ss_cold (3.988 uA) in the CI check run of commit a48ef46, on the pending list.
   * - E5
     - The specification asks for the transimpedance on the schematic and the extracted core, and
       CI judges only the extracted one.
     - minor
     - The README and the datasheet give the schematic figures (71.68 dBOhm and 346.3 MHz at tt,
       ``signoff sim ... ac --schematic`` on commit 1ab2b00) beside the extracted ones of the CI
       check run.
     - README, results; datasheet, transimpedance on the schematic.
   * - E6
     - The datasheet gave no dead time after an overload; a 3 mA pulse drives ``in`` below
       ground.
     - minor
     - The shapes bench (``make shapes``, outside CI) measures how long detect stays high after
       4 ns overloads of 0.4, 4 and 12 pC (5.6 to 21.5 ns over tt, ss_hot and ff_cold on commit
       1ab2b00) and the delay of a 10 uA pulse 100 ns later (unchanged); the datasheet states
       them.
     - datasheet, overload recovery.
   * - E7
     - Detect gave extra edges around slow or near-threshold crossings: a second edge just after
       it fell, and runts before the real rising edge, at tt, ff_cold and ss_hot. The hysteresis
       at the gain stage's input acted only after the chain's delay of about 2 ns. The edge bench
       found the disturbance that toggles the comparator: the analog supplies ring near 1.5 GHz
       against the on-chip ground, this reaches the gain stage's output through the unequal
       inputs of the main and dummy RGC (the deep n-well's junction doubles it), and the limiter
       passed it.
     - serious
     - A fast hysteresis at the decision: ``hold``, one gate after the buffer's full-swing node
       and gated by cal_done, steers 20 uA out of one side of the limiter's first stage and pulls
       the buffer's first stage down (about 1.7 uA at the input at tt). The DAC's hysteresis is
       cut to 2 LSB, so the falling trip stays 1.6 uA or more above the null. MIM capacitors
       across both limiter stages band-limit the comparator's input. Both hysteresis cells act
       only while detect is high, so the rising trip is the calibrated one.
     - edges_per_pulse, edges_between_pulses and edges_clear_pulses_missed (edge bench, every
       corner: one edge per pulse, none between pulses and no clear pulse missed in the CI check
       run of commit a48ef46); detect, false_edges and threshold rows.
   * - E8
     - A 10 uA triangle of 1 ns (5 fC) was missed, and the datasheet gave no shortest pulse.
     - minor
     - The shapes bench finds the smallest detected charge for pulses of 1 to 4 ns (8.7 to
       10.4 fC at 1 ns, 18.4 to 25.5 fC at 4 ns, commit 1ab2b00), and the datasheet states it.
     - datasheet, short pulses.

Findings of the review of the decision repairs
----------------------------------------------

The channel with its fast hysteresis and the limiter's band limit was reviewed by rerunning CI on a
clean clone and by held-out runs with slow ramps, pulses near the threshold, short triangles,
pulse trains and background light at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - MIM capacitors across the limiter's first stage (50 fF) and its outputs (100 fF) put two
       poles behind the node that the bandwidth row reads. With the extracted core the transfer
       to the comparator's input fell 3 dB at 155.7 MHz at ss_hot, the walk rose to 0.71 to
       0.84 ns, and a 10 fC triangle of 2 ns base was missed at tt.
     - serious
     - The band limit is gone, and the 1.5 GHz ringing is taken out where it starts. The deep
       n-well of the RGC pair, whose junction to the input devices' p-well drove the supply's
       ringing into ``vss_pd``, is fed from vdd through 20 kOhm inside rgc_pair (pin ``well``),
       and each analog supply has a damper of 10 Ohm and 10 pF (supply_damper). In the dark at
       ff_cold the ringing at the comparator's input is 14.3 mV rms, against 43.8 with the band
       limit and 124.5 without either. The model's poles come from the transfer to the
       comparator's input and its delay is the buffer's alone.
     - bandwidth_comparator (ac, at least 200 MHz at every corner: 223.1 to 365.8 MHz), edge
       rows, walk (0.54 to 0.62 ns) and model_delay in the CI check run of commit 0ea283b; the
       shapes bench before and after in the datasheet; the design note on supply ringing at the
       comparator through the deep n-well.
   * - F2
     - The edge bench started each pulse where the last one's window closed, so a false edge
       more than 12 ns after a pulse fell into the next window, and with a missed pulse of 1.1
       times the threshold there every edge row passed.
     - serious
     - 20 ns of dark between windows, where every edge is stray. A pulse counts as seen only with
       an edge in its onset (up to 5 ns after its current ends), and a window whose edges all
       come later counts its pulse as missed and its edges as stray. The edges are counted at
       ``detect`` and at the TDC buffer's output, and each row reads the worse.
     - edges_per_pulse, edges_between_pulses, edges_clear_pulses_missed; tests/test_edges.py
       with a late false edge and a missed near-threshold pulse.
   * - F3
     - The injected noise was sized to exactly 400 nA at the comparator, and the probe's own
       spread of about 2.3% failed about one run in five of CI by chance and judged the low draws
       under the target.
     - moderate
     - The source is sized 2% over the target, and a run whose probe still reads short is scaled
       by the shortfall and probed again with the same seed (the design note on injected noise
       under its target).
     - injected_noise and injected_at_comparator_na of every noisy run, at or above 400 nA;
       tests/test_noise.py.
   * - F4
     - Calibration was judged with the reset released in the middle of a clock cycle (965.5 ns),
       while a release just after a clock edge takes about one cycle more, so one added trial
       cycle could break the 1 us row unseen.
     - minor
     - The detect bench releases the reset 0.15 ns after a rising clock edge, the phase that the
       reset synchroniser makes longest.
     - calibration_time (970.3 ns at tt in the CI check run of commit 0ea283b).
   * - F5
     - Delay, walk and model rows came from five schematic cells; all extracted, the 10 uA
       delay reached 2.498 ns, the walk 0.680 ns, and the model fell 0.39 ns short.
     - moderate
     - Conditions stated in the datasheet.
     - channel_benches_extracted (pending).
