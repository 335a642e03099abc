# offset_dac: reference loop with 25 degrees of phase margin

The loop that forces VBE onto R2 (OTA, pass pair MPA and MPB, node x) first had a phase margin of 25 degrees at tt, with unity gain at 7 MHz. We measured it with Tian's method on a copy of the netlist that has a probe source at the MI2 gate, because the loop cannot be opened from a bench.

The pass and copy devices (lvt, W 16 L 8, chosen for copy matching) put about 3 pF on the OTA output, so the 0.2 pF Miller capacitor could not split the poles, and the OTA input device added 140 fF to x. We reduced the PMOS units to W 8 L 4, the OTA inputs to W 4 L 1 and the OTA tail to 1.25 uA, and placed a 13 k nulling resistor (RZ) in series with a 0.3 pF Miller capacitor. The margin is now 66 to 73 degrees over the four corners with unity gain at 4 to 6 MHz. The price is a copy mismatch of 1.4 % sigma on the LSB instead of about 0.7 %.
