# Loop-gain cases

two_pole_series.sp holds a loop of known gain (an inverting gain with two poles, 1 kOhm out and 10 kOhm load) for benches/loop_series.ctl. The test fills in ROOT, A0, P1_HZ and P2_HZ.

feedback_pair.sp holds a pair of transconductance stages with shunt feedback, for benches/loop_ports.ctl, which finds the loop gain from the pins alone. A resistor between the outputs loads only the differential loop. The test fills in ROOT, GM_S, RO_OHM, CO_F, RF_OHM, RS_OHM, CS_F and COUPLE_OHM, and computes the expected loop gain gm Yf / (Yo (Ys + Yf) + Ys Yf) from the same values.
