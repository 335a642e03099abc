# Edge bench: a time step too small at ff_cold

**Failing case.** In a CI check run of an earlier commit of the trim's work (the work was later committed again as one change, so that commit is not in the history) the edge bench at ff_cold stopped 133 ns into its transient: `Timestep too small; time = 1.33e-07, timestep = 6.25e-23: trouble with node "vss_pd"`, 2.5 ns after the end of a pulse of 1.5 times the threshold, with the aggressor running. The same deck had run through in the check run before it; the only change was the injected noise, sized 2% higher. Run by hand with signoff's own .spiceinit (SPICE_USERINIT_DIR) the deck stops at the same place every time, so it is not a run-to-run effect.

**Cause.** A numerical one: the step control at trtol 7 and a 50 ps largest step met the fast hysteresis switching while the package rang, and the quiet ground vss_pd, which reaches the board through its 4.3 nH bond wire, had the time step cut until it ran out. The same deck runs through at a 40 ps largest step, and with Gear integration.

**Fix.** scripts/spice.py runs a deck once more when it stops on a time step too small, with the largest step of its one transient cut to 0.8 of it (50 to 40 ps here). The first deck and log stay in the run folder beside the second (NAME.first.sp, NAME.first.log, NAME.retry.txt), the run prints the step it took as NAME_retry_max_step_ps, and a second stop fails the run. Rerun at ff_cold with the fix (`signoff sim signoff/kasor.toml edges --corner ff_cold`), the bench met its three rows on the second run. Cutting every deck's step to 40 ps would have cost about a quarter more time in every long transient.
