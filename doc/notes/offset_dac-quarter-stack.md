# offset_dac: quarter cell 6 % short

The quarter cell is two sink devices in series on the unit gate line ng, so it sinks half a unit (a quarter LSB) toward the light while `quarter` is high. Drawn as two W 1 L 16 units, it gave 0.234 LSB at tt and 0.231 to 0.238 LSB over the corners and crossings. The kit's model of a stacked pair is not quite that of one device of twice the length, and the pair came out 6 % below half a unit.

We shortened both devices to L 15, which gives 0.2499 LSB at tt and 0.2465 to 0.2536 LSB over the corners and crossings. They keep the unit's width of 1 um, because the kit's corner shift of the threshold follows the width of each instance (see the note on the wide sinks at the corners).

The switches MWQ and MWQD kept their size. In the block bench the step settles within 10 % 0.8 to 2.9 ns after the pin's edge, and the charge that reaches the load against the step is 0.6 fC at most. Both are over long before the search takes its first sample, 20 ns after a trial is applied.
