# ESD diodes that moved the null by 1.8 uA

## What happened

The first model of the input pad's ESD used the kit's diodes, sky130_fd_pr__diode_pw2nd_05v5 to vss and sky130_fd_pr__diode_pd2nw_05v5 to vdd (40 um2 each), on `in` in the benches and mirrored on the dummy input inside rgc_pair. The static search at tt then latched code 23 instead of 26 or 27. The operating point showed M1_main and M1_dummy carrying 0.4 and 2.2 uA more than their sinks, although the diodes reported a few pA.

## Cause

Both diode models carry an internal series resistance of 600 to 981 pOhm, a conductance of about 10^9 S. With it in the matrix the operating point settles, through gmin stepping, on a solution that breaks KCL at the input nodes by microamps, and a transient started from it drifts for microseconds. An ammeter in series with the diode moved the error, which is how it showed itself as numerical.

## Fix

The ESD clamps are now off MOS devices with the kit's junction models: a grounded-gate nfet_01v8 to vss and a gate-tied pfet_01v8 to vdd, W 40 L 0.5 in 8 fingers, on `in` in the benches and on in_dummy in rgc_pair. The null is back at code 27 with half asserted at tt, and the clamps' drain junctions and overlap give about 40 fF on each input.
