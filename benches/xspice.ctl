* With the logic's XSPICE bridges in the deck, ngspice lowers trtol from 7 to 1 for the whole
* circuit, so the package's ringing takes far more time points. We set it to 3: the trim bench's
* search at tt took 85,700 time points at 1 and 52,400 at 3, and against a run at a 10 ps step the
* comparator's input below 1 GHz is the same. At 5 and above ngspice stepped back behind events that
* Icarus had already taken (time reversal in its shim), which fails the run.
set xtrtol=3
