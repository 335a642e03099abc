# Bias start-up slowed by the PMOS cascode bias

## What happened

The first cut of the PMOS cascodes took their gate vcasp from a branch of its own. A diode-connected pfet_01v8_lvt (W 1 L 3) from vdd carried a quarter of the core current, sunk by an NMOS (W 5 L 1) on vn. The start-up diode MS1 was moved from vp to vcasp, where it no longer conducts once the core runs. The supply dependence was fine, but on the 1 us ramp the references settled 0.73 us after the supply passed 1.71 V at ss_cold and 0.72 us at ss with the passives low at -20 C, against the 0.8 us reset hold and 0.20 us before.

## Cause

With no current in it, the bias diode held vcasp only a threshold below vdd, 0.99 V at 1.71 V and ss_cold, while vp stayed at 1.38 V. MS1 had less gate drive than it used to have from vp, and its current had to come through the weak bias diode, so vn rose only to 0.39 V and the core took 0.7 us to regenerate. Widening MS1 to W 4 L 0.5 gave 0.58 us. Driving a start-up device from vp into vn with its gate on vcasp was worse (1.26 us). It pulled vp down and turned MP1 and MP2 fully on, but the cascodes stayed off until vn lifted the bias branch.

## Fix

The bias branch was dropped. RC (res_high_po, 8.3 kOhm) now sits in the diode side between vp and vcasp, so the core current itself sets the cascode gate. At power-up vcasp equals vp, which gives MS1 the old drive and keeps the cascodes open while the core starts. The worst settling on the 1 us ramp is now 0.23 us at ss_cold, and the branch's 4.7 uA is saved.
