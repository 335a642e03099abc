# Loop bench on the extracted core

The loop bench took each injection resistor's value from its own current (`@r.xdut.xgain.xrf1.rbody[i]`), because ngspice reports the kit resistor at its nominal temperature. Once the core is extracted, Magic renumbers its devices and those names are gone, so the bench could not run. The gain stage's feedback also gained CF across Rf, and a Norton injection across Rf alone, with a real loop_ohm, is no longer exact above a few hundred MHz.

RG in the booster loop carries no DC current but the bench's own 1 uA, since the gate of M1 draws none, so its value is now its voltage over that 1 uA. The gain stage's loop is found from its pins instead (benches/loop_ports.ctl): currents are injected at the inputs and at the outputs, the two runs give the two-port admittances, and the loop gain is the return ratio of the pair against its feedback admittance. It needs no name inside the cell and takes CF into account. On a pair with a known loop gain it agrees within 1% in gain and 0.5 degrees in phase margin (tests/test_loop_gain.py), and on the channel at tt it gives 125 degrees against 121 from the Norton injection across Rf.
