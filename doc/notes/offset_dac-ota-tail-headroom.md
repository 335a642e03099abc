# offset_dac: OTA tail out of saturation at ss_hot

At ss_hot VBE falls to 0.60 V and the source node of the NMOS input pair sat at 0.12 V, below the 0.17 V saturation voltage of the W 1 L 2 tail unit. The tail carried 1.0 uA instead of 1.25 uA and the loop had less gain than planned. We widened the ib mirror units to W 2 L 2, which lowers their saturation voltage to 0.12 V, and the input pair to W 4, which lifts the tail node to 0.145 V at ss_hot.
