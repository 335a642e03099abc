# RGC pair: the 0.5 um poly resistors could not be drawn clean

## What happened

RG_main, RG_dummy (res_high_po W 2.85 L 0.5) and RPD1, RPD2 (W 5.73 L 0.5) failed Magic's full rules when the kit's generator drew them at their netlisted size. Each one gave one error, `xhrpoly resistor width < 0.35um (P+ poly.1a)`, across the resistor body. The kit's KLayout deck passed them. Every other device of the cell drew clean.

## Cause

The generator draws the xhrpoly body 0.16 um shorter than L, and Magic's extraction adds the 0.16 um back. At L 0.5 the body is 0.34 um, and Magic checks its 0.35 um minimum width in both directions, so it flags the length too. The shortest body that passes is 0.35 um on the 5 nm grid, which extracts as L 0.51 (we checked this with `ext2spice`). That is 2% above a schematic at L 0.5, and LVS accepts 1%. No drawing meets both checks at L 0.5.

## Fix

The four resistors were moved to L 0.51 in the schematic. With the kit's model this raised RG from 198.3 to 199.4 Ohm and each RPD from 100.2 to 100.7 Ohm, so the pair of RPD moved from 50.1 to 50.4 Ohm. Both changes are about 0.6%. The layout (layout/rgc_pair.tcl) draws them at L 0.51, and they pass both rule decks and match the schematic in LVS.

The same limit met RS of offset_dac (res_high_po W 2.85 L 0.5) when the DAC was drawn, and it was moved to L 0.51 in the schematic and the layout in the same way.
