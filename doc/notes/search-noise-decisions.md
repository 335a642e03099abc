# Search decisions taken by input noise

The trim bench runs the search logic as a transient, with the 400 nA rms input noise of the detect bench. At ss_hot and ss_cold it latched code 28 where the search without noise ends at 27, and the residual at that code was 0.62 uA, over the 0.5 uA row. Both slow corners draw the same noise sequence, since they share the seed, so this is one noise draw seen twice.

The cause is the averaging. Each decision compares the offset with a trial level, and when the offset lies within about one noise sigma of that level a single sample is close to a coin toss. With the half-LSB cell the last decisions sit 0.25 uA from the levels that matter, which is only 0.6 sigma, so even a majority of three samples errs in about one case in five. The same holds for bits 5 to 3, which take one sample each, whenever the offset happens to lie near their trial level.

The fix is more samples per decision on every bit, within the 1 us that calibration may take (for example a majority of 11 on each bit, about 930 ns), or less noise bandwidth during the search. It is not made yet, so the residual rows at the slow corners stay on the pending list.
