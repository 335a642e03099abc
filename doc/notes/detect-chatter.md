# Detect chatter on the pulse's edge at ff_cold

At ff_cold the detect bench counted ten hits and two false edges. The second and the tenth pulse each gave a rising edge, a fall about 1 ns later, and a second rising edge 0.3 ns after that, all within 3 ns of the pulse's start. At that corner the DAC's LSB is 0.56 uA, so the threshold sits at 5.7 uA and a 10 uA pulse with 0.5 ns edges passes it with a slow slope. The seeded input noise (400 nA rms in 1 ns steps) and the aggressor, now at 102.5 MHz so that each pulse meets another phase of it, push the input back below the threshold for a moment, and the comparator chain follows because it has no hysteresis.

We added hysteresis that the search never sees. A cell of eight DAC units (2 uA at tt) steers current toward the light while `detect` is high, and `detect` is held low until cal_done, so the rising trip that the search calibrates is unchanged and the falling trip is 2 uA lower. The chain's band limit (CF across Rf, about 320 MHz at tt) also passes less of the aggressor and the noise. The detect bench now counts no false edge at ff_cold, with the noise injected at the channel's own level.
