# Corner crossings

The three signed-off corners pair slow devices with cold, high passives and low supply, and fast devices with hot, low passives and high supply. `make crossings` runs each block's shortest bench, and the trim search, once at four crossings that the specification's ranges also allow. It runs outside CI, on the schematic, with benches/crossings.toml.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

## Results

Figures are from runs of each bench at each crossing on the schematic. The trim row was run again on the third cut (its unit and sections), and the bias row with the V/R kd_bias on the second cut. The ota, cmfb_loop, sf_in and sf_out rows are from the second cut's unit and the constant-gm kd_bias and were not run again.

| Bench and figure | ss_hot | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| ota: Gm at code 14 | 115.1 uS | 118.1 uS | 150.9 uS | 110.2 uS |
| ota: HD3 at 340 mVppd | -47.5 dBc | -46.0 dBc | -42.4 dBc | -47.8 dBc |
| ota: output conductance a side | +2.9 % | +2.3 % | -0.9 % | +2.3 % |
| ota: output capacitance | 127 fF | 60 fF | 67 fF | 61 fF |
| cmfb_loop: worst margin | 105.6 deg | 109.7 deg | 110.2 deg | 84.2 deg |
| cmfb_loop: CM error | -1.1 mV | -3.1 mV | -1.3 mV | -8.7 mV |
| bias: tail current a weight, code 0 | 1.11 uA | 1.42 uA | 1.58 uA | 1.05 uA |
| bias: vcm_core | 0.598 V | 0.644 V | 0.477 V | 0.665 V |
| sf_in: gain | 0.975 | 0.973 | 0.981 | 0.973 |
| sf_out: gain | 0.931 | 0.939 | 0.955 | 0.931 |
| trim: searched code | 22 | 5 | 0 | 21 |

The section bench prints its gains as a table and no figures, so it is not summarised here.

## Findings

At ss_passives_low the trim search ends at code 0, the bottom of the range: slow devices with low resistors and capacitors make the chain too fast for the trim to slow it to 25 ns. The trim range does not cover this crossing, and it stands in signoff/pending.

At ss_hot the unit's output capacitance doubles (127 fF against about 60 fF elsewhere) and its output conductance rises to +2.9 % a side, because the loads near the edge of saturation at 1.62 V and 85 C. The chain was not run at this crossing.

Every common-mode loop keeps at least 84 deg of margin in the block bench, and the followers and bias work at all four crossings.

With the V/R kd_bias the trim search still ends at code 0 at ss with low passives, 1.62 V and -40 C, so the trim range does not cover that crossing. The tail current there is 1.58 uA a weight, the highest of the four, because the low resistors raise the V/R current while the units' Gm also rises with the low degeneration.

On the third cut the table codes are 8, 11 and 3, and the crossings search 22, 5, 0 and 21. At ss with low passives the chain delays 22.75 ns at code 0 (bench trim at that crossing), so it lacks about three codes of range below code 0. Sizing the sections at code 12 instead of 8 would move every code up by about four and cover this crossing, at about 11 % more current in every unit at tt, where the power row already misses. We kept the lower current, and the crossing stays in signoff/pending.
