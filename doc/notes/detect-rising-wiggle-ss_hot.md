# Detect: a wiggle on the rising edge counted as a second edge at ss_hot

**Failing case.** The crossings run on commit f3ff36d (`make crossings`, doc/crossings.md) repeats the detect bench over three mismatch seeds at ss_hot and ff_cold. At ss_hot with seed 3 it counted one false edge (false_edges_mismatch, at most 0). The bench hit all ten pulses. The extra edge is the fourth pulse's own rising edge: detect rose to 0.8576 V at 2672.051 ns, fell to 0.8533 V at 2672.055 ns and then rose on to the supply, so it crossed half of the 1.71 V supply (0.855 V) upward twice, 10 ps apart (read from the run's detect.txt). The other five detect runs over seeds, and the four corners of the CI runs, gave no false edge.

**Cause.** Not yet traced. A dip of 4 mV lasting a few picoseconds in the middle of the output inverter's rise is a kick into detect's node. Two sources lie that close to it: the fast hysteresis, whose `hold` switches one gate after the buffer's full-swing node and steers current in the limiter and the buffer's first stage as detect rises, and the aggressor's edges at 102.5 MHz on the shared ground. The step of that run was 50 ps at most, and the dip spans three time points.

**Fix.** Open, on the pending list (crossings_detect_rising_wiggle). Such a dip cannot switch the TDC's input buffer, and the edge bench, which counts at the TDC buffer's output as well, saw one edge per pulse at every corner. The next step is to rerun that seed with the aggressor off and with `hold` held low, to tell the two sources apart, and then to slow the kick at its source or to move the point where `hold` is taken so that the rise at mid-supply stays monotonic.
