# Supply ringing at the comparator through the deep n-well

Capacitors across the limiter (50 fF across its first stage, 100 fF across its outputs) kept the analog supplies' ringing near 1.5 GHz from toggling the comparator, but they narrowed the channel where it decides. With the extracted core the transfer to the comparator's input (lim_p less lim_n) fell 3 dB at 155.7 MHz at ss_hot, against 255 MHz at the gain stage's output, and the walk rose to 0.71 to 0.84 ns. Without them it is 223 MHz at ss_hot, but the edge bench at ff_cold gave two pulses with a second edge.

We ran the edge bench's deck in the dark at ff_cold for 400 ns with the aggressor running and the injected noise off, and took the rms of the difference at the gain stage's output and at the comparator's input. Then we changed one part at a time, with ideal resistors and capacitors for the trials and the deep n-well's whole junction on the node under test.

| Case (ff_cold, dark, aggressor on) | gain_p less gain_n (mV rms) | lim_p less lim_n (mV rms) |
|---|---|---|
| limiter band-limited, as before | 9.6 | 43.8 |
| band limit removed | 9.3 | 124.5 |
| band limit removed, a 10 Ohm, 20 pF damper on each analog supply | 3.3 | 40.9 |
| the same, vdd_rgc's package inductance ideal | 1.0 | 9.3 |
| the same, the bond wires of the photodiode and vss_pd ideal | 0.33 | 6.6 |
| the same, the deep n-well fed through 20 kOhm | 0.50 | 6.4 |
| the same with 10 pF dampers | 0.47 | 7.1 |

Three quarters of the power at the gain stage's output lay between 1.3 and 2 GHz, on the harmonics of the aggressor's 102.5 MHz clock (1435, 1537 and 1640 MHz) that fall on the supplies' resonance of 1 nH with 10 pF. Each supply's resonance has a Q of about 100, and in an AC run of the package alone the dampers cut the peak of each analog supply against the on-chip ground ten to twenty times. The cause of the rest is the deep n-well. It sat on vdd_rgc, so its junction of about 382 fF to the input devices' p-well drove the supply's ringing into `vss_pd` as a current. `vss_pd` returns through its own 4.3 nH bond wire, so it moves against the bench ground. The dummy's input network sits on `vss_pd` and moves with it, while the photodiode returns to the bench ground through the input's bond wire. The same motion of `vss_pd` therefore drives current into the main RGC alone, and that is a differential signal.

Fix: the deep n-well's ring is now its own net (`well`), fed from vdd through RW (res_high_po, W 0.35 L 20, 20.4 kOhm at tt) inside rgc_pair, which puts the junction's corner near 20 MHz. The ESD clamps' n-wells stay on vdd, since their drain diodes are the path up to vdd. Each analog supply has a supply_damper (10 Ohm of generic poly in series with 10 pF of thin-oxide gate). In the extraction the deep n-well also has 226 fF to the substrate, which now couples the on-chip ground into the well, so the drawn channel reads 1.26 mV at the gain stage's output and 14.3 mV at the comparator's input in the same run. That is a third of what the band-limited channel had at the comparator, with the channel's full band. A resistor of 5 to 100 kOhm gives the same figure, and 500 Ohm gives 25 mV.

With the fix the edge bench gives one edge per pulse, no stray edge and no missed pulse at every corner, the bandwidth at the comparator's input is 223 to 366 MHz, and the walk is back to 0.54 to 0.62 ns. The psrr bench, whose supplies are ideal, now shows a ground tone reaching the comparator at up to 63.5 nA per mV near 1.4 GHz, against 4.4 to 9.4 before. Removing the band limit accounts for about half of that and the well's coupling to the substrate for the rest. Its row is reported, not limited, and the package benches are where the ringing is judged.
