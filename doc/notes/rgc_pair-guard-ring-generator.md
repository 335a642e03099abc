# RGC pair layout: the kit's guard ring erased the n-wells

## What happened

The first layout drew its tap rings with the kit's `sky130::guard_ring`. Magic then reported n-wells without taps (nwell.4), a deep n-well without its n-well ring (nwell.5a, nwell.7) and p-diffusion too far from an n-tap (LU.3), although every ring had been drawn. With taps on all four sides, the cuts also crowded at the corners (mcon.2).

## Cause

`sky130::guard_ring` paints its substrate type over the whole area inside the ring, and it sets the FIXED_BBOX property of the cell it draws in. The cell's outer p-tap ring, drawn last, painted pwell over everything and erased the n-well ring of the deep n-well and the n-well of MESD_P. An n-well ring drawn this way would also fill the deep n-well and short the isolated p-well to vdd.

## Fix

The script draws its own rings: tap diffusion, local interconnect and first metal along the four sides, an n-well band only where asked for, and contacts that stop 0.5 um short of the corners on the top and bottom sides. The devices still come from the kit's generators, which are drawn with `guard 0`.
