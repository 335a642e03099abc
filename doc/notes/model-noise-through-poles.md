# Model noise lost in the poles

The real-number model drew its input noise at NOISE_A rms every 1 ns, held it, and passed it through its two poles with the signal. Noise held for 1 ns has much of its power above the poles, so only 0.67 (ss_hot) to 0.78 (ff_cold) of the drawn rms reached the comparator. NOISE_A is the channel's own noise at the comparator from .noise, at least 400 nA, so the model runs calibrated the search against about 280 nA and understated the residual's spread.

The model now computes the variance gain of its two poles for a 1 ns held step, from the step response at its filter step, averaged over the place in the hold, and scales every draw up by it. The rms at `gain_out` over ZT_OHM is then NOISE_A within 1% at every corner's poles (model/noise_tb.sv and its unit test).

Held noise through the poles is not stationary, and its rms swings by about 10% either way over the hold. The search samples at a fixed place in it, so the noise in the model runs' votes is 0 to 11% over NOISE_A, depending on the corner's DELAY_NS.

The transistor benches inject their noise at the photodiode in the same 1 ns steps (benches/channel.spi), so the channel's own poles are expected to take a similar share there as well. That has not been measured.
