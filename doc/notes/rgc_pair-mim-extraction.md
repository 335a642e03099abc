# RGC pair: MIM plates extracted twice

## What happened

The extracted netlist of rgc_pair has 22.7 fF of wiring capacitance from in_dummy to pd_dummy, besides the 500 fF of CPD itself. A lone cap_mim_m3_1 of 15.62 x 15.62 um from the kit's generator shows the same thing: Magic extracts the device and then another 22.2 fF between its plates.

## Cause

Magic's extraction rules count metal4 over metal3 at 84 aF/um2 and do not treat the MIM dielectric between the plates as a shield. The top plate's metal4 over the bottom plate's metal3 is counted as wiring, although the kit's MIM model already holds all of the capacitance between the plates. CPAD gets about 1.7 fF more in the same way, between in_dummy and vss_pd.

## Consequence

Simulated from the extracted netlist, the dummy's photodiode model is about 4.5% larger than the 500 fF of the schematic, so in_dummy carries about 24 fF that the real circuit does not have. The sizes of CPD and CPAD stay as they are in the schematic. The surplus matters wherever the balance of the main and dummy inputs is judged from the extracted netlist.
