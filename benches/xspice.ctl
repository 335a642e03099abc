* With the logic's XSPICE bridges in the deck, ngspice lowers trtol from 7 to 1 for the whole
* circuit, which more than doubles the time points that the package's ringing takes. We keep the
* default of every other deck: against a run at a 10 ps step, the comparator's input below 1 GHz
* is the same either way, and trtol 7 only adds a little numerical content above it.
set xtrtol=7
