# offset_dac: trim of the reference

Every sink in the DAC mirrors one diode unit on ng, so the LSB is MCO's current divided among the diode units. MCO is now three copies of one half of the pass pair (16.6 uA at tt). The diode side is a fixed base of 53 units (MND) and five binary groups of 1, 2, 4, 8 and 16 units (MNT0 to MNT4). Every one of them is W 1 L 16 like the sinks, so the layout can place them in the sinks' common-centroid array. Each group's drain reaches ng through an NMOS switch (MWT0 to MWT4) that is on while its trim pin is high, and the sources stay on vss. With the trim code t = 16 trim4 + 8 trim3 + 4 trim2 + 2 trim1 + trim0,

    LSB(t) = LSB(0) x 53 / (53 + t)

A higher code lowers the LSB. One step changes it by about 1 / (54 + t), from 1.84 % between codes 0 and 1 down to 1.18 % between 30 and 31. The half, quarter, hysteresis and fixed cells mirror the same ng, so their size in LSB does not depend on the code.

| Pin | Direction | Description |
|---|---|---|
| trim4 .. trim0 | input | static CMOS trim code with trim4 as the MSB. A group of diode units is switched onto ng while its pin is high |

The ports are, in this order: code5 code4 code3 code2 code1 code0 half quarter hyst trim4 trim3 trim2 trim1 trim0 outp outn ib vdd vss.

## Setting the code

The code is set once at production test, to the one whose LSB is nearest 0.5 uA. At tt that is code 14 (0.497 uA). Code 16 (trim4 alone) gives the LSB the DAC had before the trim, 0.483 uA at tt, and the block bench runs its other figures there. Code 0 gives the largest LSB (0.63 uA at tt, 0.75 uA with the resistors low), so a part must never run with its trim left at zero.

Over the corners and crossings the best codes run from 4 to 27, and each lands within 0.83 % of 0.5 uA. That leaves four codes, about 7 % of the LSB, at each end for mismatch. In ten mismatch samples of the block bench at tt (seeds 1 to 10) the LSB at a fixed code had a sigma of 2.2 %, about 1.2 codes, and the best code moved from 14 to anywhere between 11 and 15. Three sigma is therefore about 3.6 codes, which still fits at the extreme corners.

## Results

Block bench (benches/blocks/offset_dac.sp), schematic. The LSB is taken from codes 0 and 63 with the small cells off. The DAC's supply current is taken at code 37 and trim 16 with the small cells off.

| Corner | Process | Supply (V) | Temperature (C) | R and C | LSB at trim 0 (uA) | LSB at trim 16 (uA) | LSB at trim 31 (uA) | Best code | LSB at best code (uA) | Largest step (%) | idd (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 0.6275 | 0.4830 | 0.3974 | 14 | 0.4973 | 1.838 | 35.9 |
| ss_hot | ss | 1.71 | 85 | high | 0.5423 | 0.4174 | 0.3433 | 5 | 0.4959 | 1.838 | 31.7 |
| ff_cold | ff | 1.89 | -20 | low | 0.7455 | 0.5739 | 0.4723 | 26 | 0.5019 | 1.837 | 42.0 |
| ss_cold | ss | 1.71 | -20 | high | 0.5455 | 0.4198 | 0.3453 | 5 | 0.4988 | 1.839 | 30.4 |
| ss_cold_high_supply | ss | 1.89 | -20 | high | 0.5496 | 0.4231 | 0.3482 | 5 | 0.5026 | 1.836 | 30.6 |
| ff_hot_low_supply | ff | 1.71 | 85 | low | 0.7416 | 0.5707 | 0.4695 | 26 | 0.4990 | 1.838 | 44.1 |
| ss_passives_low_hot | ss | 1.71 | 85 | low | 0.7518 | 0.5786 | 0.4759 | 27 | 0.4995 | 1.839 | 44.1 |
| ss_passives_low_cold | ss | 1.71 | -20 | low | 0.7510 | 0.5778 | 0.4753 | 27 | 0.4989 | 1.839 | 42.1 |
| ff_passives_high_cold | ff | 1.89 | -20 | high | 0.5427 | 0.4179 | 0.3439 | 5 | 0.4963 | 1.835 | 30.4 |
| ff_passives_high_hot | ff | 1.89 | 85 | high | 0.5397 | 0.4156 | 0.3420 | 4 | 0.5022 | 1.836 | 32.1 |

The corners were run from signoff/kasor.toml and the crossings from crossings/crossings.toml, one `signoff sim` of the block bench each.

The DAC draws 35.9 uA at tt, against 24.9 uA before, because MCO carries three halves of the pass current instead of one. At code 16 the other figures of the block bench are those of the DAC before the trim: quarter cell 0.2499 LSB, hysteresis 2.0015 LSB, half cell 0.242 uA, null at code 26.503, worst DNL 0.0095 LSB and MSB settling 1.28 ns at tt. The power-up time fell to 0.49 to 0.84 us over the corners and crossings (0.69 to 1.11 us before), since MCO now charges ng with three times the current.

## Switches

Each switch is L 0.5, which keeps its leakage low when off, with 0.5 um of width for each unit it carries, so every group sees the same drop. At code 31 the drop across MWT4 is 1.2 to 6.0 mV over the corners and crossings, the largest at ss with the passives low and -20 C. We checked both on copies of the block bench's netlist at tt, ss_cold, ss_passives_low_cold and ff_passives_high_hot. With ideal shorts in place of the switches, the LSB at code 31 moved by 0.008 % at most (ss_passives_low_cold). With the switches and trim units taken out, the LSB at code 0 moved by 0.0005 % at most (ff_passives_high_hot), which bounds the leakage of the off switches.

## Reference loop

The two added MCO units load pg, the OTA's output. The loop bench, run on a copy of the channel netlist with the trim pins tied to code 14 (code 16 gives the same margin), gives a dac_pm_deg of 56.4 to 67.9 degrees over the corners and crossings, against 59.3 to 71.9 before. The lowest is ff_hot_low_supply, and ff_cold gives 59.1. The block bench's kick on the R2 node rings by 8.5 % at ff_cold and 10.8 % at ff_hot_low_supply (4.4 % and 7.6 % before).
