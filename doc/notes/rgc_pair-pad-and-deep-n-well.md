# RGC pair: the input's pad and ESD in the cell, and the deep n-well

## Pad and ESD of in

The pad plate of `in` over its shield on vss_pd (CPAD_main, a 4.5 x 4.5 um MIM of 43 fF) and the two off clamps of its ESD (MESD_N_main, a grounded-gate nfet_01v8 to vss, and MESD_P_main, a gate-tied pfet_01v8 to vdd, each W 40 L 0.5 in 8 fingers) are now part of rgc_pair. Before, they were only in the benches, while their mirrors on in_dummy were in the cell, so a different pad at the integrator's end would have unbalanced the input. layout/core.tcl draws both pad sides in one loop, the one of `in` at the left edge as the mirror image of the one of in_dummy, and both inputs reach their pad side on metal4 tracks of the same length. The `in` pin sits on CPAD_main's top plate. The cell is now 83.6 x 78.4 um (it was 73.5 um wide), and the benches carry no pad of their own.

The extracted cell shows the two inputs balanced (fF):

| Net | to vss_pd | to vss | to vdd |
|---|---|---|---|
| in | 15.4 | 8.6 | 7.0 |
| in_dummy | 15.7 | 8.7 | 7.2 |

in_dummy also carries the 22.7 fF between CPD's plates that Magic counts twice (see the note on MIM plates extracted twice).

## What the extraction holds for the deep n-well

The input devices' p-well on vss_pd is 50.0 x 28.75 um (1437.5 um2, 157.5 um around) inside a deep n-well on vdd. Magic's sky130A rules count the p-well over the deep n-well as an overlap capacitance of 120 aF/um2 (`defaultoverlap pwell well dnwell dwell 120`), with no sidewall term and the same value at every bias and corner. That is the 183 fF from vdd to vss_pd in the extracted cell. The kit's junction model, sky130_fd_pr__model__parasitic__diode_pw2dn, has 389 aF/um2 and 374 aF/um at zero bias, scaled at each corner, with grading coefficients of 0.34 and 0.23. Evaluated in ngspice with the corner's supply across it:

| Corner | Reverse bias | Kit's junction | Extracted |
|---|---|---|---|
| tt | 1.8 V | 382 fF | 183 fF |
| ss_hot | 1.71 V | 468 fF | 183 fF |
| ff_cold | 1.89 V | 295 fF | 183 fF |
| ss_cold | 1.71 V | 447 fF | 183 fF |

At zero bias the kit gives 607 fF at tt. The deep n-well's junction to the substrate is extracted at the same 120 aF/um2, about 200 fF for its 1663 um2, where the kit's ps2dn model gives 166 fF at 1.8 V at tt.

The extracted view holds only Magic's 183 fF, which is 112 to 285 fF short over the corners, and no device of the sky130A extraction rules covers this junction. The channel's netlist (spice/kasor.spice) therefore carries the rest beside rgc_pair, from vss_pd to vdd_rgc, as 382 fF times the kit's process factor for this junction (sw_func_pw_dnw_cj) less Magic's 183 fF: 199 fF at tt, 280 fF at the ss corners and 118 fF at ff_cold, against the 199, 285, 264 and 112 fF that the kit's junction model leaves missing at tt, ss_hot, ss_cold and ff_cold. We first placed the kit's junction diode itself (sky130_fd_pr__model__parasitic__diode_pw2dn at 52% of the well's area and perimeter), but the edge bench then stopped at the first pulse with a time step too small, and it ran once the diode was replaced by a linear capacitor of the same value. Reverse biased by the whole supply, the junction's capacitance moves by a few percent with the signals on vss_pd, so the linear capacitor loses little. The figures below with "kit" were taken before, with the missing part added as a lumped capacitor in a copy of the psrr deck.

## Where the deep n-well is tied

The well stays on rgc_pair's vdd, which is vdd_rgc in the channel. The psrr bench at tt compared it with ties to vss_pd and to vss, each drawn in a copy of the layout. For the kit figures, the missing part of whichever junction the tie leaves between two nets was added (199 fF from vdd_rgc to vss_pd for vdd, 47 fF from vss to vss_pd for vss_pd, 430 fF from vss to vss_pd for vss):

| Tie | Junction | Ground at comparator (nA/mV) | Ground transfer (nA/mV) | Supply rejection (uA) |
|---|---|---|---|---|
| vdd | extracted | 14.9 | 502 | 0.194 |
| vdd | kit | 17.6 | 669 | 0.196 |
| vss_pd | extracted | 48.6 | 1705 | 0.195 |
| vss_pd | kit | 57.0 | 2057 | 0.195 |
| vss | extracted | 41.5 | 1420 | 0.195 |
| vss | kit | 162 | 5966 | 0.195 |

Tied to vss_pd or vss, one of the two junctions joins the on-chip ground to vss_pd and the ground pickup rises by a factor of 2.8 to 9.2. Tied to a supply, the junction to vss_pd only loads the quiet ground against a node that the supply holds. The psrr bench drives the four supplies with one tone from ideal sources, so it cannot tell vdd_rgc from vdd_gain, vdd_lim or vdd_aux. vdd_rgc feeds only the RGC pair's steady load current, and vdd_aux feeds the output buffer's inverters, so no other supply is quieter and the tie needs no new pin. The well is reverse biased by the full supply against both vss_pd and the substrate.

## Ground pickup before and after

The psrr bench at each corner, before (pad and ESD of `in` in the benches) and after (in the cell), from the extracted core. The kit column adds the missing part of the junction as above (199, 285, 112 and 264 fF). The bench's ground at the comparator is taken at the null. At the decision point, where the comparator trips, the same figure comes from the runs' own decks rerun with that curve saved.

| Corner | Ground at comparator, before | after | kit | At the decision point, before | after | Ground transfer, before | after | kit | Supply rejection, before | after | kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12.2 | 14.9 | 17.6 | 24.4 | 14.1 | 455 | 502 | 669 | 0.243 | 0.194 | 0.196 |
| ss_hot | 10.5 | 13.9 | 14.3 | 20.5 | 12.8 | 530 | 568 | 808 | 0.444 | 0.445 | 0.449 |
| ff_cold | 21.3 | 24.6 | 30.5 | 29.4 | 20.9 | 318 | 371 | 455 | 0.220 | 0.127 | 0.127 |
| ss_cold | 12.4 | 15.9 | 16.5 | 22.4 | 13.8 | 556 | 597 | 822 | 0.426 | 0.432 | 0.435 |

Ground figures are in nA/mV, supply rejection in uA against its limit of 1 uA. At the null the pickup rose by 2.7 to 3.5 nA/mV. Its peak lies between 0.9 and 2 GHz, where the main input's photodiode and bond wire differ from the dummy's on-chip model, and what changed there is `in`'s own wiring, which now equals in_dummy's (7.4 fF more to vss, 7.0 fF to vdd and 2.8 fF to vss_pd). The old imbalance seems to have offset part of that difference. At the decision point the pickup fell by 7.7 to 10.3 nA/mV at every corner, so the worst of the two is lower everywhere. With the kit's junction the figures at the null rise by another 0.4 to 5.9 nA/mV.

The transimpedance at tt is unchanged at 71.7 dBOhm, with 328.9 MHz of bandwidth, and the block bench gives 119.8 Ohm of input resistance at tt.

## The well on its own resistor

The edge bench in the package later showed that the tie to vdd_rgc is the main path of the supplies' 1.5 GHz ringing into the comparator once the limiter is no longer band-limited, because the package's supply moves against `vss_pd` while the psrr bench's ideal sources do not. The well's ring is now the net `well`, fed from vdd through a 20 kOhm resistor inside the cell, and the missing part of the junction sits from vss_pd to that net (see the design note on supply ringing at the comparator through the deep n-well).
