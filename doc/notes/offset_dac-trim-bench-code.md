# offset_dac: crossings' LSB row at the typical trim code

The block bench first ran its figures at trim code 14, the code nearest 0.5 uA at tt. The crossings' dac_lsb row, which holds the bench's lsb_ua within 0.41 to 0.585 uA, then missed at ff_hot_low_supply (0.588 uA) and at the two ss crossings with the passives low (0.596 and 0.595 uA).

That window is the one an untrimmed DAC needs to keep 10 LSB plus a quarter LSB of residual within 4 to 6 uA, and the DAC before the trim put its typical LSB at 0.483 uA to fit inside it. Code 14 lifts every corner by 3 %, which takes the low-resistor crossings out of the window.

The bench now runs its figures at code 16 (trim4 alone). That gives the untrimmed LSB to within 0.01 % (0.4830 uA at tt against 0.48299 uA before), and the row is met at every crossing (0.4156 to 0.5786 uA). A channel bench that ties the trim pins to one code at every corner must use code 16 for the same reason, while a trimmed part sits at the code nearest 0.5 uA.
