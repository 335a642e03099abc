# CI's CPU time over what a two-core machine allows

**Failing case.** The CI run of commit 1584a03 used 179 CPU-minutes, where a two-core machine must stay at or under 110 to finish inside CI's 120 minutes. With the noise probe that every detect, trim, edge and pulse run now makes, the edge bench and the co-simulated logic, the CI check run of commit a48ef46 printed no CPU time: it stopped at its failed sign-off before .ci/run reached `times` (.ci/run now prints it whatever the verdict). Its run folders add up to 456 minutes of single-threaded runs, with the crossings run sharing the machine, and the trim run at tt took 14.4 minutes there against 7.0 alone, so CI alone needs roughly 240 CPU-minutes.

**Where it goes.** Measured alone at tt (`signoff sim signoff/kasor.toml trim --corner tt`, one ngspice thread), one trim run takes 7.0 minutes: the noise bench 0.2, the noise probe 2.0 (1.05 us of the channel at its static null), the co-simulated search 4.2 (1.05 us with the aggressor) and the static sweeps 0.6. The search and detect transients run at a 50 ps maximum step, which the aggressor's 0.1 ns edges and the package's ringing near 1.5 GHz need, and the trim bench runs 14 times (four corners and ten seeds). The detect bench runs 2.97 us of the channel from power-up at each corner.

**Attempts.**

1. The aggressor's 64 drivers written as two devices of m = 64 with their load lumped (the same ringing at the comparator), and KLU for the long transients: about 25% and 20% off each run.
2. trtol 7 kept with the logic's XSPICE bridges (ngspice lowers it to 1), which halves the time points. The Icarus shim then stopped runs with time reversal, so the logic now runs in Verilator through vlnggen; KLU with trtol 7 then stopped the detect bench at ss_cold, so those decks went back to Sparse (see the note on the co-simulation's time steps).
3. The sign-off runs on four cores at a time, against eight, to cut the slowdown of runs that share the memory bus; and a probe window of 0.5 us, rejected because its two halves at tt gave 385 and 412 nA against 400 nA, too close to the 5% shortfall that fails a run.

4. The trim bench's ramps only where their trips can lie, its untrimmed offset from the residual's trip, and the offset DAC's unit arrays as mult instances (191 to 98 devices, about a quarter off every transient). The CI run of commit 93c355a printed 105 CPU-minutes.
5. With the trim (a tester's procedure of about 100 operating points in the trim and model runs) and the tracking bench (four corners of about 6 us co-simulated with the noise, the aggressor only in bursts through the windows; see the note on the tracking bench's cost), the CI check run of commit 18842b0 printed 123.5 CPU-minutes and that of commit 9c407b1 121.6. Neither had the machine to itself: simulations were run beside both while they ran. Each ngspice run is single-threaded (signoff's .spiceinit sets num_threads=1; a run's user time equals its wall time).

**Status.** Met. The CI check run of commit f6fdcfa, alone on the machine with four sign-off runs at a time, printed 104.0 CPU-minutes (102.9 user and 1.1 system) and took 28 minutes on 8 cores. The README's table of bench times is from that run: trim 36.1 minutes, detect 20.5, track 16.5, edges 6.0, pulse 5.2, flow 3.7 and the rest under 3.5 each. The CI check run of commit f0b237f, with the same figures, printed 100.9. What would still save time without easing a bench: the tracking windows continued in the trim bench's own search at the four corners, which saves a tester's procedure, a noise run, a probe and a search a corner, and the detect bench's dark gap between calibration and the pulses.
