# DAC step following the resistor corner

The DAC's unit comes from a low-temperature-coefficient voltage across a wide res_high_po, so it follows 1/R. The kit's res_high_po corners move the sheet resistance from 325 to 277 Ohm/sq (low) and 370 Ohm/sq (high), which is -15% and +14%. At ff_cold the LSB came out 0.56 to 0.59 uA against 0.49 uA at tt, and at the slow corners 0.41 to 0.43 uA. In the first full run the search at ff_cold latched one code above the null, and the threshold after the 10 LSB step was 6.26 uA, over the 6 uA row. With the search that decides each bit by a majority of nine it latches the null there, and the threshold is 5.66 uA, inside the row with 0.34 uA to spare. The slow corners give 4.5 to 4.7 uA.

The resistor's spread alone is more than the 12% that the plan allows the LSB, so no reference of the form V/R can meet it at every corner. One candidate for the corner work is a unit made partly by a MIM capacitor switched at the 100 MHz clock. Such a current goes as V f C, and the kit's corners move the MIM's capacitance per area by +11.5% and -11% together with the resistors (both high or both low), so it moves against V/R and a weighted sum of the two cancels most of the spread. Until then the threshold meets its row at every corner only because the search lands on the null.

The switched-capacitor unit was not built, since the analog channel has no clock. We took the other way out: the search now resolves a quarter of an LSB (the quarter cell during the trials, the half cell as a seventh bit), so the threshold lies within a quarter of an LSB of 10 LSB instead of half an LSB. With the unit's temperature coefficient flattened, the LSB spreads by 1.38 over corners and crossings, inside the 1.43 that this leaves (0.41 to 0.585 uA), and project rows judge the threshold at both ends of the residual window at every corner.
