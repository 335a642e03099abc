# RGC pair layout: CPD too close to the metal3 trunks

## What happened

With CPD placed right beside the metal3 trunks of the dummy side, Magic reported 29 errors of `MiM cap spacing to unrelated metal3 < 1.34um (capm.11)` along its left and top edges.

## Cause

The MIM rules keep any metal3 that is not one of the capacitor's own plates 1.34 um from the capacitor, which is much more than the metal3 spacing of 0.3 um. The gate and out trunks of the dummy side ran 0.7 um from CPD, and the vdd trunk ended 0.75 um above it.

## Fix

CPD moved to the right and down (centre at x 19.8, y 13.3), so it keeps at least 1.45 um from the trunks, and the in_dummy spine on the pad side sits 1.4 um from CPAD.
