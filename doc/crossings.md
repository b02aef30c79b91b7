# Corner crossings

The three signed-off corners pair slow devices with cold, high passives and low supply, and fast devices with hot, low passives and high supply. `make crossings` runs each block's shortest bench, and the trim search, once at four crossings that the specification's ranges also allow. It runs outside CI, on the schematic, with benches/crossings.toml.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

## Results

Figures are from one run of each bench at each crossing (`make crossings`, schematic), with the third-cut unit on 24 + code weights, the V/R kd_bias and the trim table's codes (16 at the ss crossings, 9 at the ff ones).

| Bench and figure | ss_hot | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| ota: Gm at the table code | 105.9 uS | 103.1 uS | 162.5 uS | 86.0 uS |
| ota: HD3 at 340 mVppd | -46.1 dBc | -47.0 dBc | -45.5 dBc | -44.9 dBc |
| ota: output conductance a side | -2.4 % | +1.8 % | -2.2 % | +0.3 % |
| ota: output capacitance | 44.6 fF | 42.5 fF | 44.8 fF | 41.3 fF |
| cmfb_loop: worst margin | 98.2 deg | 91.7 deg | 105.2 deg | 83.4 deg |
| cmfb_loop: worst CM error | -1.4 mV | -2.3 mV | -1.0 mV | -1.6 mV |
| bias: tail current a weight, code 0 | 1.11 uA | 1.42 uA | 1.58 uA | 1.05 uA |
| bias: vcm_core | 0.598 V | 0.644 V | 0.477 V | 0.665 V |
| sf_in: gain | 0.975 | 0.973 | 0.981 | 0.973 |
| sf_out: gain | 0.931 | 0.939 | 0.955 | 0.931 |
| trim: searched code | 28 | 11 | 3 | 26 |
| trim: group delay at that code, 20 to 30 MHz | 24.92 to 25.01 ns | 24.59 to 24.84 ns | 24.62 to 24.89 ns | 24.94 to 25.24 ns |

The section bench prints its gains as a table and no figures, so it is not summarised here.

## Trim at the ends of supply and temperature

`make trim-reach` runs the trim search (bench trim_reach) at every crossing of 1.62 and 1.98 V with -40 and 85 C, on tt and on the transistors and passives of ss_cold and ff_hot. Each cell gives the searched code and the group delay from 20 to 30 MHz at that code (schematic chain).

| Transistors and passives | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V |
|---|---|---|---|---|
| tt | 10, 24.66 to 24.75 ns | 8, 24.79 to 24.95 ns | 19, 24.75 to 24.88 ns | 17, 24.83 to 24.91 ns |
| ss_cold's | 16, 25.19 to 25.36 ns | 14, 25.09 to 25.29 ns | 28, 24.92 to 25.01 ns | 26, 24.71 to 24.83 ns |
| ff_hot's | 4, 24.51 to 24.63 ns | 2, 25.03 to 25.24 ns | 11, 24.59 to 24.84 ns | 9, 24.95 to 25.08 ns |

The two ends of the range are held in CI by the rows trim_reach_fast_cold (ff_hot's transistors and passives at -40 C, both supplies) and trim_reach_slow_hot (ss_cold's at 85 C and 1.62 V), each with a row on the group delay at the found code.

## Findings

Every crossing trims within the range, from code 2 (fast and cold at 1.98 V) to code 28 (slow and hot at 1.62 V), and the group delay at the found code stays within 24.51 to 25.36 ns. At a fixed code the chain's delay rises with temperature and falls with supply, so these two cases, and not the signed-off corners, set the range.

Every common-mode loop keeps at least 83 deg of margin in the block bench, and the followers and bias work at all four crossings. The unit's HD3 at 340 mVppd is at worst -44.9 dBc, at ff with high passives.
