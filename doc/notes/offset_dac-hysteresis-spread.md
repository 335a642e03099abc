# offset_dac: hysteresis follows the LSB over corners

The hysteresis cell is MSY, four units in one mult instance (2 LSB), steered to outp while `hyst`, driven from `detect`, is high. It is 2.00 LSB at every corner (2.0015 LSB at tt in the block bench at trim code 16). Before the trim, its current in microamperes had the LSB's spread: with the LSB at 0.418 uA at ss_hot and 0.575 uA at ff_cold it read 0.84 to 1.15 uA, a ratio of 1.38, so no unit count could hold a hysteresis fixed in microamperes within 15 % at every corner.

We kept the cell in LSB. It tracks the threshold, which is 10 LSB, so the falling trip stays 8 LSB above the null wherever the LSB lands, and the fast hysteresis at the comparator adds 1.2 to 1.8 uA to it. The trim of the DAC's reference (see the note on the trim) scales the hysteresis cell with the LSB, so at the tester's code it too lies near 1 uA at every corner.

The switches MWY and MWYD kept their size. In the block bench the step settles within 10 % 0.53 to 0.80 ns after the pin's edge.
