# offset_dac: slow power-up of the sink gate line

The sink gate line ng carries about 13 pF of gate (99 units of W 1 L 16) and was charged only by the 6 uA of MCO. After a 200 ns supply ramp the sink current took 1.2 us from the start of the ramp to come within 2 %, which is later than the reset release in the detect timeline.

A power-up helper now charges ng straight from vdd. MH sources current into ng while node h is high, and MC pulls h down once ng is about 50 mV below its final level, so MH is off in normal operation (h rests at 25 to 55 mV over corners, crossings and mismatch, and the LSB is unchanged to five digits). With the bias brought up together with the supply, the sink current is within 1 % of its final value 0.58 to 0.81 us after the supply passes 1.71 V. The rest of that time is the small-signal time constant of ng (about 100 ns).
