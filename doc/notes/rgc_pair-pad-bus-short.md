# RGC pair: input bus across the pad MIM's bottom-plate strip

## What happened

With the pad sides drawn in the cell, the metal4 buses of `in` and in_dummy were first taken on to the cell's edges, so that the `in` pin would sit on the boundary. LVS then failed with the ports in and vss_pd shorted, and the extraction stopped for the same reason.

## Cause

The kit's cap_mim_m3_1 generator brings the bottom plate up to metal4 as well: a strip 0.48 um wide beside the top plate (2.68 to 3.16 um from the centre of the 4.5 um MIM), joined to the metal3 plate by via3. CPAD's bottom plate is vss_pd, so a metal4 bus that runs on past the top plate lands on it.

## Fix

Each bus ends on its CPAD's top plate, 33.6 um from the centre line, as the dummy's did before, and the `in` pin sits there.
