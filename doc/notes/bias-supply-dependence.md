# Bias current moving with the supply

Without a cascode, the drains of the K = 4 core devices (MN2a to MN2d) sit at vp, which follows vdd. Drain-induced barrier lowering in those devices moved the core current by about 15% per volt, so between 1.71 V and 1.89 V it changed by 2.7%. On a 100 us ramp at ff_cold the outputs therefore entered their 2% band 2.9 us after the supply passed 1.71 V, against the 0.5 us we aim for.

We added the cascode MC, biased by a 5 uA copy into a weak diode (MPC, MNC). This brought the change from 1.71 V to 1.89 V down to about 1.3% at every corner. It also slowed the start at ss_cold to 0.68 us after the ramp, because the cascode gate only rose once the core was already conducting. A second start-up device from vp to vcas (MS2) opens the cascode directly, and both start-up devices were moved to nfet_01v8_lvt. The worst settling is now 0.2 us at ss_cold.

The crossings run found one case where that is not enough: at ff, 1.89 V and 85 C with the passives high, on the 100 us ramp, the references reached their 2% band 7.9 us after the supply passed 1.71 V, that is only as the ramp ended. There the core current still changes by more than 2% between 1.71 V and 1.89 V. It is listed as open. A cascode on the PMOS mirror of the core would take out most of the remaining supply dependence.
