# kohdelay datasheet

Kohdelay delays a differential baseband signal by 25 ns with flat group delay and equal phase delay from 20 to 30 MHz. It is a cascade of three second-order gm-C allpass sections between an NMOS input follower and a PMOS output follower, with a constant-gm bias and a 5-bit trim that moves every transconductance together. Each node of a section has its own common-mode loop, in which the node itself is the dominant pole.

Every figure in the results table comes from the chain with section 1 extracted from its layout and the other blocks from their schematics (xschem leaf cells and SPICE sections with estimated wire loads), at the code of the committed trim table. The table also repeats the all-schematic figures of the previous sizing run for comparison. There are no model figures yet.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input common mode (vcm) | 1.05 V, driven through 50 ohm per side |
| Load | 1 pF per side and 20 kohm differential |
| Trim | trim0..trim4, static CMOS levels, code 0 to 31 |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Figures

The README's results table lists each row with its limit, its figure at each corner, extracted and schematic, and the bench that made it. The extracted figures are from `signoff run signoff/kohdelay.toml` in `bash .ci/run` on a fresh clone.

![Group delay, phase delay and gain](ac_tt.png)

The plot is bench ac at tt with code 12 and section 1 extracted, drawn by `python3 -m kohdelay.plot` from that run's ac.txt. The shaded bands are the limits of the group delay and gain rows, and the light column is the 20 to 30 MHz band.

## Layout

![kd_allpass1](kd_allpass1_layout.png)

kd_allpass1 is drawn by layout/kd_allpass1.tcl in Magic from its schematic netlists: 18 kd_ota units, three kd_cmfb and interleaved MIM arrays with dummies, 0.886 mm2 in all. It has no DRC error in the kit's KLayout deck or in Magic, and it matches its schematic (1870 devices, signoff/kd_allpass1.toml). The extraction holds 33.6 pF of wiring, most of it on the supplies, and about ten times the schematic's estimate on the signal nodes. The section's delay at 25 MHz, between its input followers and section 2, is:

| Corner | Extracted, codes 12, 17, 7 | Schematic, codes 7, 13, 3 |
|---|---|---|
| tt | 4.71 ns | 2.80 ns |
| ss_cold | 4.67 ns | 2.66 ns |
| ff_hot | 4.68 ns | 2.79 ns |

The extracted figures come from bench section_delay of signoff/kd_allpass1.toml in `bash .ci/run`, and the schematic ones from the same bench with `--schematic` at the earlier codes. The section's nodes are set by unit capacitance, so the drawn wiring slows it whatever its unit count. The chain is trimmed with the extracted section in place.

## Trim

The trim search (bench trim) picks the code whose band-mean group delay from 20 to 30 MHz lies closest to 25.0 ns, with ties going to the lower code. With section 1 extracted it finds 12 at tt, 17 at ss_cold and 7 at ff_hot (7, 13 and 3 on the all-schematic chain). One code step changes every Gm by one part in 30 + code, about 2 % near typical.

## Known limits of this cut

Gain at ff_hot, HD3 at ss_cold and ff_hot, noise and power miss their limits, as listed in signoff/pending with their figures. The noise row is out of reach with this unit after three sizings. doc/notes.md explains where each comes from.
