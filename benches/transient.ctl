* Long transients with the aggressor and the co-simulated logic. With the logic's XSPICE bridges in
* the deck, ngspice lowers trtol from 7 to 1 for the whole circuit, which doubles the time points
* that the package's ringing takes, so we keep the default of 7 that every other deck uses. Against
* a run at a 10 ps step the comparator's input below 1 GHz is the same, and trtol 7 adds a little
* content above it. d_cosim cannot take a step back, so a step that ngspice rejects after a logic
* event leaves that event up to one step (tens of ps) early, which the 10 ns clock and the two-flop
* synchronisers absorb. These decks take KLU: it gives the same time points as ngspice's default
* Sparse solver and the same figures to the last digits in a sixth less time (the trim bench's search
* at tt). With KLU and trtol 7 the detect bench at ss_cold once stopped with a time step too small on
* the dummy input during the search (see the note on the co-simulation's time steps), so a deck that
* fails with KLU is run again with Sparse (scripts/spice.py). The detect, trim, edge and pulse decks
* take steps of at most 100 ps: the aggressor's edges and the package's ringing hold the steps near
* 25 ps anyway, and against 50 ps the same runs at ss_hot (trim) and ff_cold (detect, edges) latched
* the same codes and gave the same rows with a fifth fewer time points, the detect delay 13 ps longer
* and the comparator's input in the dark 2% larger in rms (see the note on CI's CPU time).
set xtrtol=7
option klu
