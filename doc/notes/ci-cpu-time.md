# CI's CPU time over what a two-core machine allows

**Failing case.** The CI run of commit 1584a03 used 179 CPU-minutes, where a two-core machine must stay at or under 110 to finish inside CI's 120 minutes. With the noise probe that every detect, trim, edge and pulse run now makes, the edge bench and the co-simulated logic, the CI check run of commit a48ef46 printed no CPU time: it stopped at its failed sign-off before .ci/run reached `times` (.ci/run now prints it whatever the verdict). Its run folders add up to 456 minutes of single-threaded runs, with the crossings run sharing the machine, and the trim run at tt took 14.4 minutes there against 7.0 alone, so CI alone needs roughly 240 CPU-minutes.

**Where it goes.** Measured alone at tt (`signoff sim signoff/kasor.toml trim --corner tt`, one ngspice thread), one trim run takes 7.0 minutes: the noise bench 0.2, the noise probe 2.0 (1.05 us of the channel at its static null), the co-simulated search 4.2 (1.05 us with the aggressor) and the static sweeps 0.6. The search and detect transients run at a 50 ps maximum step, which the aggressor's 0.1 ns edges and the package's ringing near 1.5 GHz need, and the trim bench runs 14 times (four corners and ten seeds). The detect bench runs 2.97 us of the channel from power-up at each corner.

**Attempts.**

1. The aggressor's 64 drivers written as two devices of m = 64 with their load lumped (the same ringing at the comparator), and KLU for the long transients: about 25% and 20% off each run.
2. trtol 7 kept with the logic's XSPICE bridges (ngspice lowers it to 1), which halves the time points. The Icarus shim then stopped runs with time reversal, so the logic now runs in Verilator through vlnggen; KLU with trtol 7 then stopped the detect bench at ss_cold, so those decks went back to Sparse (see the note on the co-simulation's time steps).
3. The sign-off runs on four cores at a time, against eight, to cut the slowdown of runs that share the memory bus; and a probe window of 0.5 us, rejected because its two halves at tt gave 385 and 412 nA against 400 nA, too close to the 5% shortfall that fails a run.

**Status.** Not met; on the pending list with the estimate. What is left to try keeps the benches as strict: one ngspice session per trim run for the probe, the search and the sweeps, which saves each deck's set-up and operating points, and a look at where the search's time points go between the aggressor's edges and the logic's events.
