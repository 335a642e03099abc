# Model bench: the limiter's trip found in the wrong state

With the fast hysteresis in place the model bench gave a detect delay 0.27 ns longer than the transistors' at tt, against the 0.3 ns of its row. The bench finds the limiter's own trip from two operating points of the limiter and buffer alone, and it held cal_done high throughout. At the trip the loop through `hold` is bistable, and the operating points settled with `hold` high, so the trip came out 4.9 mV low at the gain stage's output (1.3 uA at the input) and the step's crossing was taken on the wrong part of its edge.

cal_done now rises only in the transient, 0.5 ns after it starts and before the step, so the operating points see the hysteresis off as the search does. The delay error went back to 0.013 ns at tt.
