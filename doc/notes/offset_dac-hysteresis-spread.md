# offset_dac: hysteresis follows the LSB over corners

The hysteresis cell is eight units (MSY) steered to outp while `hyst`, driven from `detect`, is high. It is 4.0 LSB at every corner, and 1.93 uA at tt. Its current in microamperes has the LSB's spread, though, so it reads 1.67 uA at ss_hot and ss_cold and 2.30 uA at ff_cold. The ratio of 1.38 between those is wider than the 1.32 that 2 uA within 15 % allows, so no unit count meets that at every corner. The 15 % holds at tt. The low-resistor corners and crossings sit at its edge (2.28 to 2.30 uA), and the high-resistor ones read 1.67 to 1.73 uA, up to 0.035 uA under it.

We kept eight units. The cell tracks the threshold, which is 10 LSB, so the falling trip stays at 6 LSB above the null wherever the LSB lands. A hysteresis fixed in microamperes would need its own reference.

The switches MWY and MWYD kept their size. In the block bench the step settles within 10 % 0.53 to 0.80 ns after the pin's edge, and the charge against the step is 0.18 to 0.29 fC, which the 2 uA step makes up in 0.15 ns.
