# Trip-current cases

Ramps in the form that ngspice's wrdata writes for the trim bench's slow ramp of the dark current: time and v(sign). The ramp runs from -20 uA at 0 to +20 uA at 20 us, so a time t stands for a current of -20 uA + 2 uA/us x t. In rising.txt sign crosses half of 1.8 V at 0.35 uA. In falling.txt sign falls as the light grows, the wrong way. In bounce.txt sign rises at 0.3 uA and falls again at 1.0 uA. garbled.txt has a row that ngspice did not write.
