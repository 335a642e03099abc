# Search shifted by the aggressor at ss_hot

The trim bench runs the search logic as a transient with the aggressor, the supply network and the input noise, and measures the residual at the code the logic latched. With the majority of three, at ss_hot and ss_cold it latched code 28 where the static search finds 27, and the residual at 28 is 0.62 uA, over the 0.5 uA row. With the majority of nine, ss_cold now latches 27, but ss_hot still latches 28.

Runs of the same ss_hot search with parts of the bench taken out show the cause. With neither noise nor aggressor, and with noise alone, the logic latches 27. With the aggressor alone it latches 28. The aggressor switches on the clock edges on which the logic samples `sign`, and the package network (1 nH and 10 pF, with 0.1 Ohm) rings for tens of nanoseconds after each edge, so the disturbance at every sampling instant is the same and acts like an extra offset of a few tenths of a microampere toward the light. More samples can't average it away.

The path was the input devices' ground. The RGC held `in` a VGS above the on-chip vss, so the ringing drove current through the photodiode's 500 fF and through the dummy's MIM, whose value follows the kit's capacitor corner (about 560 fF at ss_hot), and the difference was signal. The input devices of both RGCs now have their sources and bodies on `vss_pd`, in a deep n-well, and the trim search at ss_hot latches the null (residual 0.02 uA on the schematic).

The search now samples `sign` on the falling clock edges as well, where the aggressor makes its opposite transition, so half of the samples see a disturbance of its own. With the two-edge search the trim bench latches the static search's code 27 with half on at tt (residual 0.021 uA) and at ss_hot (residual 0.019 uA). ss_cold and ff_cold have not been rerun with it.
