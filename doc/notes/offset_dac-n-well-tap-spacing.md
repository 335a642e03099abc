# Offset DAC: the p-channel band's n-well and band 1's p+ tap ring

## What happened

The kit's KLayout rule deck (sky130A.lydrc) with its front-end rules turned on (it ships with `FEOL = false`) gave three markers of difftap.11, "min. p+tap spacing to nwell: 0.13 um", on offset_dac, at y = 130.28 um along the lower edge of the reference loop's p-channel band. The cell's checks in signoff/core.toml passed it.

## Cause

layout/offset_dac.tcl drew the band's n-well 1.5 um below the band's own n-tap rings. That put its lower edge 0.1 um above the centre line of band 1's p+ tap ring, whose tap is 0.17 um wide, so the well stood 0.015 um from the tap.

## Fix

The well's lower edge now lies 1.2 um below the n-tap rings, which still leaves 1.1 um of well below those rings' n+ taps, and stands 0.315 um from the p+ tap. Nothing else in the cell moved. The full deck with front-end rules, run on all seven cells as now drawn, gives no difftap.11 marker.
