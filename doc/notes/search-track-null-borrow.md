# Lowered null read as beyond the range

When the raised and lowered null were merged into one 9-bit sum, the lowered level was taken as inside the range only where the sum carried into its ninth bit, as a carry out of a two's-complement add would show. In 9 bits the difference of two positive 8-bit values sets the ninth bit when it goes negative instead. Every downward step therefore clamped the null to 0, and the logic bench's first tracking window after a downward vote put the code at 10 where the reference expected 31 (track_step_up, 165 checks missed over the tracking cases).

The ninth bit now marks the end of the range for both directions, at 255 upward and at 0 downward, and every tracking case matches the reference again. The cases track_saturates_top and track_saturates_bottom hold the null at both ends.
