# Injected noise under its target in some runs

Every noisy run sizes its seeded input source from its own noise run's transfer so that the rms at the comparator, referred to the input, is the target (the channel's own, at least 400 nA), and then probes it over 1 us in the dark. In the CI check runs the probe read 383 to 399.6 nA in several runs, and in the trim bench's ten seeds at tt 390.2 to 430.7 nA, while the four corners, which share the header's seed, read 398.7 to 400.2 nA. Those runs were judged with less noise than the target, though inside the 5% shortfall that fails a run.

Cause: the source was sized to exactly the target, so any seed whose draws over the probe's microsecond came out low put the run under it. A microsecond at the comparator's bandwidth holds a few hundred independent samples, so the probe's rms moves by a few percent from seed to seed.

Fix (scripts/spice.py): the source is sized 2% over the target, which puts the runs on the header's seed over it, and where a seed's probe still reads under the target the source is scaled up by the shortfall with 1% over and probed again with the same seed. The second probe is the one printed (injected_at_comparator_na), so every run prints its noise at or above the target, and a run whose second probe is still more than 5% short fails. The unit tests in tests/test_noise.py feed the sizing a probe at its target, one that reads short, and one that stays short. The second probe costs about 40 s in the runs that need it.
