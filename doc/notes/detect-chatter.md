# Detect chatter on the pulse's edge at ff_cold

At ff_cold the detect bench counted ten hits and two false edges. The second and the tenth pulse each gave a rising edge, a fall about 1 ns later, and a second rising edge 0.3 ns after that, all within 3 ns of the pulse's start. At that corner the DAC's LSB is 0.56 uA, so the threshold sits at 5.7 uA and a 10 uA pulse with 0.5 ns edges passes it with a slow slope. The seeded input noise (400 nA rms in 1 ns steps) and the aggressor, now at 102.5 MHz so that each pulse meets another phase of it, push the input back below the threshold for a moment, and the comparator chain follows because it has no hysteresis.

The fix belongs to the corner work: a small hysteresis at the full-swing node, or a minimum pulse width on detect after its gate, sized so that the threshold that the search calibrates does not move. Until then the false-edge row at ff_cold stays on the pending list.
