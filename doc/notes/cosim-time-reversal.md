# Trim and detect stopped by time reversal in the Icarus co-simulation

The search logic ran in Icarus through ngspice's d_cosim and its Icarus shim. With the XSPICE bridges in the deck ngspice lowers trtol to 1 for the whole circuit, and the package's ringing then took about 72 time points per nanosecond. Raising it back toward the default halved that, but at trtol 5 and 7 the trim bench at tt, and at trtol 3 the detect bench at ff_cold (at cal_done's rise), stopped with "time reversal in Icarus Shim VPI": ngspice rejected a step after Icarus had already taken a logic event inside it, and the shim refuses to go back.

d_cosim never takes a step back, whichever simulator it runs. The logic now runs as a library that Verilator builds through ngspice's vlnggen (build/rtl/kasor_search_cosim.so), behind a wrapper with one input and one output vector. A rejected step leaves a logic event up to one step early, tens of picoseconds, which the 10 ns clock and the two-flop synchronisers absorb. The trim bench's search at tt gave the same code, half and cal_done time with both simulators.

## KLU and the wider truncation tolerance

With the logic in Verilator, KLU and trtol 7 together, the detect bench at ss_cold stopped 357 ns into the run (during the search) with "Timestep too small ... trouble with node xdut.xrgc.in_dummy"; the same deck to 450 ns ran through with trtol 7 and Sparse (0.50 s of CPU per ns of circuit time, four other runs beside it), with KLU and trtol 1 (0.82 s/ns), and with KLU, trtol 7 and Gear integration (0.52 s/ns). The long co-simulated decks (benches/transient.ctl) now keep Sparse with trtol 7, which costs about a fifth more than KLU but keeps the trapezoidal rule, so the package's ringing is not damped. The noise probe, which has no logic, keeps KLU.

## KLU again, with Sparse behind it

With the channel deciding at its full band and its supplies damped, and a largest step of 100 ps, the same decks were run with KLU beside Sparse: the trim bench's search at tt took the same 25636 time points and gave the same figures to the last digits in 76 s against 92 s, and the detect bench at ss_cold, the run that had stopped before, ran through (80195 time points against 80231) with the same hits, calibration time and delay. The long transients now take KLU (benches/transient.ctl), and scripts/spice.py runs any deck that fails with KLU once more with Sparse, keeping the first deck and log beside the second and printing NAME_sparse_again, so that the stop seen before can cost time but not a run.
