# kohdelay datasheet

Kohdelay delays a differential baseband signal by 25 ns with flat group delay and equal phase delay from 20 to 30 MHz. It is a cascade of three second-order gm-C allpass sections between an NMOS input follower and a PMOS output follower, with a constant-gm bias and a 5-bit trim that moves every transconductance together.

Every figure here comes from the schematic netlist: xschem leaf cells and SPICE sections, with estimated wire loads and junction areas, at the trim code of the committed table. No layout has been drawn yet, so there are no extracted figures and no model figures.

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

The README's results table lists each row with its limit, its figure at each corner and the bench that made it. The figures are from `signoff sim signoff/kohdelay.toml BENCH --corner CORNER` on the schematic.

![Group delay, phase delay and gain](ac_tt.png)

The plot is bench ac at tt with code 19 on the schematic, drawn by `python3 -m kohdelay.plot` from that run's ac.txt. The shaded bands are the limits of the group delay and gain rows, and the light column is the 20 to 30 MHz band.

## Trim

The trim search (bench trim) picks the code whose band-mean group delay from 20 to 30 MHz lies closest to 25.0 ns, with ties going to the lower code. On the schematic it found 19 at tt, 27 at ss_cold and 11 at ff_hot. One code step changes every Gm by one part in 30 + code, about 2 % near typical.

## Known limits of this cut

Gain, ripple, HD3, noise and power miss their limits, as listed in signoff/pending with their reasons. doc/notes.md explains where each comes from.
