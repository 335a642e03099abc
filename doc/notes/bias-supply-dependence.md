# Bias current moving with the supply

Without a cascode, the drains of the K = 4 core devices (MN2a to MN2d) sit at vp, which follows vdd. Drain-induced barrier lowering in those devices moved the core current by about 15% per volt, so between 1.71 V and 1.89 V it changed by 2.7%. On a 100 us ramp at ff_cold the outputs therefore entered their 2% band 2.9 us after the supply passed 1.71 V, against the 0.5 us we aim for.

We added the cascode MC, biased by a 5 uA copy into a weak diode (MPC, MNC). This brought the change from 1.71 V to 1.89 V down to about 1.3% at every corner. It also slowed the start at ss_cold to 0.68 us after the ramp, because the cascode gate only rose once the core was already conducting. A second start-up device from vp to vcas (MS2) opens the cascode directly, and both start-up devices were moved to nfet_01v8_lvt. The worst settling was then 0.2 us at ss_cold.

## The start-up device that stayed on

The crossings run found one case where that was not enough. At ff, 1.89 V and 85 C with the passives high, on the 100 us ramp, the references reached their 2% band 7.9 us after the supply passed 1.71 V, that is only as the ramp ended. The core current changed by 6.2% between 1.71 V and 1.89 V there.

The missing PMOS cascode was the suspect, but it accounted for little of this. The start-up device MS1, a diode from vp to vn, never turned off at that corner. vp sits a VSG below vdd and vn a VGS above ground, so vp - vn grows one for one with the supply, from 0.37 V at 1.71 V to 0.54 V at 1.89 V. With the lvt threshold low at ff and 85 C, MS1 carried 9 nA at 1.71 V and 0.35 uA at 1.89 V, and that current, injected into vn, moved the core current about three times as much as its own share. A DC sweep of the supply shows the split:

| Bias cell at ff, 1.89 V, 85 C, passives high | ib_rgc from 1.71 to 1.89 V |
|---|---|
| as drawn before | +6.2% |
| MS1 removed | +1.3% |
| PMOS cascodes added, MS1 still from vp | +5.3% |
| as drawn now | +0.55% |

## Fix

The PMOS mirror and every output now have a cascode. MCP1 and MCP2 (W 20 L 0.5) hold the drains of MP1 and MP2 at the same voltage, and MCO1 to MCO5 do the same for MO1 to MO5, so each output copies MP2 whatever the voltage on its block's ib pin. The cascode gate vcasp is taken from the diode side itself. The core current of MP2 flows through RC (res_high_po W 1.41 L 35, 8.3 kOhm) from vp to vcasp before it reaches MC, so vcasp sits 0.17 V below vp at tt and moves with the core current. No separate bias branch is needed, and at power-up, with no current in RC, vcasp equals vp.

MS1 moved from vp to vcasp. While the core is off both nodes are at the same voltage, so the start-up acts as strongly as before. Once the core runs, vcasp - vn is about 0.17 V lower than vp - vn was, at most 0.36 V (ff, 1.89 V, 85 C, passives high), and MS1 carries 7 nA there.

MO3 went from W 5 to W 5.06. The old uncascoded MO3 had 1.15 V across it against 0.87 V on the MP2 diode, which made ib_dac 1.2% larger than the 1:2 ratio. The DAC's LSB was centred on that current, so the wider MO3 keeps ib_dac at 10.13 uA at tt.

## Headroom

Every output must stay in saturation at 1.71 V with its block's diode on the pin. The worst is ib_rgc, whose diode sits at 1.07 V at ss with the passives low at 85 C. There MO1 has 0.47 V across it against a saturation voltage of 0.43 V, and MCO1 is just out of saturation (0.16 V against 0.20 V). ib_rgc is then 1% lower at 1.71 V than at 1.89 V, which is the largest change in the table below. At ss_cold MP2 and the outputs have 0.08 V above their saturation voltage and the cascodes more than 0.35 V. The NMOS cascode MC now has its drain at vcasp and keeps 0.15 V across it (0.05 V above saturation) at the same hot corner with the passives low. The DAC's ib_dac pin is at 0.65 V and has the most room of all.

## Results

Change of the worst output (ib_rgc) from 1.71 V to 1.89 V, DC sweep of the whole channel:

| Corner | Before | Now |
|---|---|---|
| tt | 1.38% | 0.50% |
| ss_hot | 1.39% | 0.49% |
| ff_cold | 1.42% | 0.53% |
| ss_cold | 1.57% | 0.56% |
| ff_hot_low_supply | 2.16% | 0.88% |
| ss_passives_low_hot | 1.79% | 0.99% |
| ss_passives_low_cold | 1.54% | 0.59% |
| ff_passives_high_cold | 1.49% | 0.50% |
| ff_passives_high_hot | 6.15% | 0.55% |

Startup bench (benches/startup.sp), settle_us after the supply passes 1.71 V, and iref_ua:

| Corner | settle_us, 1 us ramp, before | now | settle_us, 100 us ramp, before | now | iref_ua now |
|---|---|---|---|---|---|
| tt | 0.017 | 0.052 | 0 | 0 | 19.95 |
| ss_hot | 0 | 0.009 | 0 | 0 | 19.42 |
| ff_cold | 0.047 | 0.075 | 0 | 0 | 21.49 |
| ss_cold | 0.199 | 0.234 | 0 | 0 | 15.23 |
| ss_cold_high_supply | 0.168 | 0.205 | 0 | 0 | 15.31 |
| ff_hot_low_supply | 0 | 0 | 0 | 0 | 27.03 |
| ss_passives_low_hot | 0 | 0 | 0 | 0 | 27.43 |
| ss_passives_low_cold | 0.191 | 0.219 | 0 | 0 | 21.67 |
| ff_passives_high_cold | 0.055 | 0.086 | 0 | 0 | 15.12 |
| ff_passives_high_hot | 0.087 | 0 | 7.894 | 0 | 19.27 |

On the 1 us ramp the start is up to 40 ns later than before, and the iref_ua figures are the same at both ramps.

Reference currents at tt, startup bench:

| Output | Before (uA) | Now (uA) |
|---|---|---|
| ib_rgc | 20.05 | 19.95 |
| ib_gain | 20.20 | 20.00 |
| ib_dac | 10.13 | 10.13 |
| ib_lim | 20.18 | 19.99 |
| ib_buf | 10.09 | 9.99 |

With the leak gone, the currents at ff, 1.89 V and 85 C with the passives high are 7% lower than before, and so is the DAC's LSB there (0.4156 uA in the DAC's block bench, against 0.4326 uA before and the crossings' lower limit of 0.41 uA). Over the lock's corners and the crossings the block bench gives an LSB of 0.4156 to 0.5785 uA, the top at ss with the passives low at 85 C.
