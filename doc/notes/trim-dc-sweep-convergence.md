# Trim sweeps that never finished

The first trim bench found each trip current with a dc sweep of the dark current, 4001 points from -20 to +20 uA. At every point ngspice's Newton iteration failed and fell back to gmin stepping, because the comparator chain (limiter, buffer stage and inverters) has a gain of about 10^5 and a sign output that flips between rails. After 12 minutes of CPU time at tt the first of three sweeps had not finished.

The trip is now taken from a slow transient ramp of the dark current, 2 uA/us from -20 to +20 uA. Each time step starts from the last one, so the flip is followed without convergence trouble, and the ramp is slow enough that the chain's few nanoseconds of delay move the trip by picoamperes. The three ramps take about 9 s at tt.
