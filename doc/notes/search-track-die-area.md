# Tracking logic on the search's die

With the tracking added, the flow stopped in global placement: the cells took 4,757 um2 against a core of 3,523 um2 on the 70 x 70 um die (GPL-0301, utilization 150 %). The null, its moved copy, the rank, the vote's classes, the track synchroniser and the larger state machine added about 30 flops, and the step, the saturations and the threshold's adder added their logic, so the block grew to nearly three times the search alone.

Sharing one adder for the raised and lowered null, and one for the threshold of the held and the moved null, took the synthesised area from 4,640 to 4,252 um2, and the register of the moved null, added later for timing (see the note on the tracking step in the path into the code), brought it to 4,392 um2. The die is now 100 x 100 um, with the core 5 um inside it as before, and the placed design fills 63 % of the core.
