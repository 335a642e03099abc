# Trip-current cases

Sweeps in the form that ngspice's wrdata writes for a dc sweep of the dark current and v(sign), for the trim bench's trip search. In rising.txt sign crosses half of 1.8 V at 0.35 uA. In falling.txt sign falls as the light grows, the wrong way. In bounce.txt sign rises at 0.3 uA and falls again at 1.0 uA. garbled.txt has a row that ngspice did not write.
