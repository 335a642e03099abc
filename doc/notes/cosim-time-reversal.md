# Trim and detect stopped by time reversal in the Icarus co-simulation

The search logic ran in Icarus through ngspice's d_cosim and its Icarus shim. With the XSPICE bridges in the deck ngspice lowers trtol to 1 for the whole circuit, and the package's ringing then took about 72 time points per nanosecond. Raising it back toward the default halved that, but at trtol 5 and 7 the trim bench at tt, and at trtol 3 the detect bench at ff_cold (at cal_done's rise), stopped with "time reversal in Icarus Shim VPI": ngspice rejected a step after Icarus had already taken a logic event inside it, and the shim refuses to go back.

d_cosim never takes a step back, whichever simulator it runs. The logic now runs as a library that Verilator builds through ngspice's vlnggen (build/rtl/kasor_search_cosim.so), behind a wrapper with one input and one output vector. A rejected step leaves a logic event up to one step early, tens of picoseconds, which the 10 ns clock and the two-flop synchronisers absorb. The trim bench's search at tt gave the same code, half and cal_done time with both simulators.
