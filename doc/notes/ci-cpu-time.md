# CI's CPU time over what a two-core machine allows

**Failing case.** The CI run of commit 1584a03 used 179 CPU-minutes, where a two-core machine must stay at or under 110 to finish inside CI's 120 minutes. With the noise probe that every detect, trim, edge and pulse run now makes, the edge bench and the co-simulated logic, the CI check run of commit a48ef46 printed no CPU time: it stopped at its failed sign-off before .ci/run reached `times` (.ci/run now prints it whatever the verdict). Its run folders add up to 456 minutes of single-threaded runs, with the crossings run sharing the machine, and the trim run at tt took 14.4 minutes there against 7.0 alone, so CI alone needs roughly 240 CPU-minutes.

**Where it goes.** Measured alone at tt (`signoff sim signoff/kasor.toml trim --corner tt`, one ngspice thread), one trim run takes 7.0 minutes: the noise bench 0.2, the noise probe 2.0 (1.05 us of the channel at its static null), the co-simulated search 4.2 (1.05 us with the aggressor) and the static sweeps 0.6. The search and detect transients run at a 50 ps maximum step, which the aggressor's 0.1 ns edges and the package's ringing near 1.5 GHz need, and the trim bench runs 14 times (four corners and ten seeds). The detect bench runs 2.97 us of the channel from power-up at each corner.

**Attempts.**

1. The aggressor's 64 drivers written as two devices of m = 64 with their load lumped (the same ringing at the comparator), and KLU for the long transients: about 25% and 20% off each run.
2. trtol 7 kept with the logic's XSPICE bridges (ngspice lowers it to 1), which halves the time points. The Icarus shim then stopped runs with time reversal, so the logic now runs in Verilator through vlnggen; KLU with trtol 7 then stopped the detect bench at ss_cold, so those decks went back to Sparse (see the note on the co-simulation's time steps).
3. The sign-off runs on four cores at a time, against eight, to cut the slowdown of runs that share the memory bus; and a probe window of 0.5 us, rejected because its two halves at tt gave 385 and 412 nA against 400 nA, too close to the 5% shortfall that fails a run.

4. The trim bench's ramps only where their trips can lie, its untrimmed offset from the residual's trip, and the offset DAC's unit arrays as mult instances (191 to 98 devices, about a quarter off every transient). The CI run of commit 93c355a printed 105 CPU-minutes.
5. With the trim (a tester's procedure of about 100 operating points in the trim and model runs) and the tracking bench (four corners of about 6 us co-simulated with the noise, the aggressor only in bursts through the windows; see the note on the tracking bench's cost), two CI check runs of earlier commits of the trim's work (not kept in the history: the work was later committed again as one change) printed 123.5 and 121.6 CPU-minutes. Neither had the machine to itself: simulations were run beside both while they ran. Each ngspice run is single-threaded (signoff's .spiceinit sets num_threads=1; a run's user time equals its wall time). A later check run of that work, alone on the machine with four sign-off runs at a time, printed 104.0 CPU-minutes.
6. With the channel deciding at its full band (the limiter's band-limiting capacitors removed, each analog supply damped) and the noise probed again where a seed's draws read short, the long transients take more time points: the CI check run of commit 9f0158d, with two sign-off runs at a time rather than four, as a two-core machine runs them (beside one detect run the trim bench at tt took 3.8 minutes against 3.0 alone), and the noise probe at a 200 ps largest step (five eighths of its time at 100 ps, reading 0.3% more), printed 124.2 CPU-minutes (122.7 user and 1.4 system) and took 65 minutes. Its first half had the machine to itself: the detect runs took 5.2 to 6.0 minutes and the trim runs 2.7 each, against 4.6 and 2.35 before. Other simulations shared the machine for its second half.
7. The detect, trim, edge and pulse transients at a largest step of 100 ps in place of 50 ps, a fifth fewer time points with the same rows (trim at ss_hot, detect and edges at ff_cold; see the comment in benches/transient.ctl), and the OpenROAD flow on one thread: on eight it took 8.4 CPU-minutes for 3.6 minutes of wall time, against 4.6 on one, with the same route and slacks. The CI check run of commit 6c34c94 was stopped before its end: the host had slowed, so that benches it had not changed took 20 to 25% longer than in the run of commit 9f0158d (model 3.8 against 3.3 minutes, psrr 2.4 against 1.9), and its trim and detect runs, 38.7 and 25.0 minutes, were no shorter. Measured side by side, the detect deck at ff_cold took 5.2 minutes at 100 ps against 6.0 at 50 ps.
8. The long transients with KLU in place of Sparse, with Sparse again where KLU fails (see the note on the co-simulation's time reversal): the trim bench's search at tt took the same time points in 76 s against 92 s, with the same figures.

**Status.** Met. The CI check run of commit 0ea283b, alone on the machine with two sign-off runs at a time, printed 106.3 CPU-minutes (104.9 user and 1.4 system) and took 56 minutes on 8 cores. The CI check run of commit 9945b5c, with the same benches and circuits (it moved only an n-well edge of the drawn offset DAC) and also alone, printed 86.9 (85.7 user and 1.2 system) in 46 minutes; the README's table of bench times is from that run: trim 26.5 minutes, detect 15.1, track 12.7, edges 5.7, pulse 3.8, flow 3.7 and the rest under 4 each. The margin is small against the host's drift seen in attempt 7, so the next savings that keep every bench are worth taking: the tracking windows continued in the trim bench's own search at the four corners (a tester's procedure, a noise run, a probe and a search a corner, less the finer steps that the windows' gaps would then take).
