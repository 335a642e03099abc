# offset_dac: power-up with the bias cell in the block bench

The block bench now powers the bias cell up with the DAC, where it used to scale an ideal source with the supply. The sink current then comes within 1 % of its final value 0.69 to 1.11 us after the supply passes 1.71 V over the corners and crossings (0.85 us at tt), against 0.58 to 0.81 us before. The slow corners are the slowest (1.05 us at ss_hot and 1.11 us at ss_cold). Two things add up here. The bias takes 0.10 us at tt and 0.26 us at ss_cold to settle on its own, and the larger R2 adds about 50 ns at tt. The rest is the tail of the sink gate line ng once the power-up helper lets go (see the note on the slow power-up).

The row on the reference at reset release reads MCO's copy, which settles long before ng. In the detect bench it is within 0.03 % at tt, 0.07 % at ss_cold and 0.01 % at ff_cold, and the bias's own error of 0.01 to 0.29 % is the larger of the two. About 0.2 us after reset release, when the MSB is decided, the sinks are within 2.1 % at ss_cold and 1.3 % at ss_hot, and an error common to every unit only scales the correction. If the 1 % figure has to fall under the 0.8 us reset hold, MC's trip point below the line is the place to start.
