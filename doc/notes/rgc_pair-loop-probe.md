# Booster loop gain: no place for a series probe

## What happened

The booster loop closes inside rgc_pair (booster drain, gate of M1, `in`), so a bench can't put the 0 V source of a double injection in series with it. ngspice `.probe` only inserts sources at devices on the top level, and a cell must hold no ideal source.

## Fix

RG (res_high_po, 0.2 kOhm) sits between the booster drain and the gate of M1 on both sides, so the loop has one series branch with named nets at each end (boost_main and gate_main, boost_dummy and gate_dummy). The bench drives a current I across RG, which is the Norton form of a series source of I times RG between RG and the gate, and then injects a shunt current at the gate. The two runs combine as T = (Tv Ti - 1) / (Tv + Ti + 2). Against an ideal series source put into a copy of the netlist, the result agrees to 0.01 dB and 0.01 degrees. RG and the gate of M1 make a pole far above 30 GHz.

## Pitfall

ngspice reports the kit resistor's resistance at nominal temperature, 2% low at 85 C. The bench therefore passes 1 uA DC through RG and takes its resistance from the operating point. This moves the gate by 0.2 mV.
