# Tracking step halved at a reversal

The first step law of the tracking halved the step at a reversal and doubled it again on every unanimous vote. In the logic bench's clean ramp case (track_ramp_down, 2 LSB of background a window for 10 windows, then rest) the null never settled once the ramp stopped. It went 62, 70, 82, 74 and back to 62 quarters, window after window, up to 11 quarters from balance.

Without noise every vote away from balance is unanimous. After each halving, the next vote in the same direction doubled the step back to 12 quarters before the null had crossed balance, so the halving and the doubling made a cycle. With the channel's own noise of about 200 nA the votes are nearly as clean, so the chip would have done the same.

The step now starts again from a quarter LSB at every reversal, which ends the cycle. The same ramp case settles within a quarter LSB three windows after the ramp stops. A reversal on a ramp now costs a catch-up instead, which the note on the threshold on a fast ramp describes.
