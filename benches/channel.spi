* Kasor in its package, with the search logic and the aggressor

.include front.spi
.include package.spi

* photodiode, with seeded input noise of noise_rms in 1 ns steps
ipd pd_junction 0 pulse(0 10u {pulse_first} 0.5n 0.5n 3.5n {pulse_period} {pulse_count})
inoise pd_junction 0 dc 0 trrandom(2 1n 0 {noise_rms} 0)

.include logic.spi
