# Loop-gain case

two_pole.sp is a loop with a known gain (an inverting gain with two poles, 1 kOhm out and 10 kOhm load at the break) for benches/loop_gain.ctl. The test fills in ROOT, A0, P1_HZ and P2_HZ.
