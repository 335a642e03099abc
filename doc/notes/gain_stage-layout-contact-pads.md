# Gain stage layout: lone contact pads and ring corners

## What happened

The first Magic DRC of the drawn gain stage gave 78 met1.6 errors (metal1 area under 0.083 um2) and a few mcon.2 and met1.1 errors. The generator puts a poly contact pad of 0.29 x 0.23 um at both ends of every finger, and the pads at the end that carried no gate wire stood alone. The other errors sat at the corners of the cell ring, where the mcon rows of all four sides met.

## Fix

Every unit of the pair and every gate group of the tail row now has a metal1 bar over its pads at both ends, whether or not a via lands on it, and each dummy finger joins its pads to its outer stripe at both ends. The tap rings carry metal1 on their left and right sides only, which also leaves their top and bottom free for metal1 crossings.
