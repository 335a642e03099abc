# offset_dac: binary sinks lost their ratio at the process corners

The first cut drew each binary sink as one device (bit k as W = 2^k um with 2^k fingers) and the reference diode and ib mirror the same way. At tt the worst DNL was 1 %, but the MSB step came out at 1.16 LSB at ss_hot, 1.20 LSB at ss_cold and 0.85 LSB at ff_cold.

The kit's models scale the corner shift of the threshold voltage by a factor that depends on the total width of an instance, not on its finger width, so a 32 um sink and a 1 um sink move by different amounts at ss and ff. We now draw every ratioed device (the sinks, MND, MB0, MK, MK2, MT) as an array of identical unit instances (for example MS5[31:0]), which is also what the layout will hold. The worst DNL over the four corners is now 1.3 % of an LSB.

Each array is now one instance with mult (MS5 with mult=32, and MND, MB0, MK, MK2, MSF and MSY likewise), which xschem passes to the kit's device as m. The kit computes the corner shift from each instance's w and l and leaves mult out of it, and it draws one mismatch value divided by sqrt(l w mult), so the sum of the units keeps both its corner shift and its spread. The block bench at tt gave the same figures to six digits, and the cell went from 191 devices to 88 (98 with the trim), which cut the block bench's run at tt from 103 s to 43 s. The layout still draws every unit.
