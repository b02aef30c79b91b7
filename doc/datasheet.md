# kohdelay datasheet

Kohdelay delays a differential baseband signal by 25 ns with flat group delay and equal phase delay from 20 to 30 MHz. It sits in each baseband channel of a phased-array receiver. The cell is a cascade of three second-order gm-C allpass sections between an NMOS input follower and a PMOS output follower. The sections are fitted together as a bandpass delay, so each one peaks above the band and their delays add up to a flat 25 ns inside it. A V/R tail reference feeds every transconductor unit, so each unit's tail current times its degeneration holds at every corner, and a 5-bit trim switches current slices in all of them at once, which moves every integrator together without changing the unit's overdrive or linearity. Each node of a section has its own common-mode loop, in which the node itself is the dominant pole.

```
 inp/inn -> kd_sf_in -> kd_allpass1 -> kd_allpass2 -> kd_allpass3 -> kd_sf_out -> outp/outn
   (vcm)       |             |              |              |             |
 trim[4:0] -> kd_bias ------ tail lines, CMFB and follower biases, vcm_core
```

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential signal, common mode at vcm, driven through 50 ohm per side |
| outp, outn | output | into the next stage, 1 pF per side and 20 kohm differential |
| vcm | input | common-mode reference, 1.05 V, draws no DC current |
| trim0..trim4 | input | binary trim code, CMOS levels, trim0 is the LSB, set by the host for the present temperature and supply |

The IP has no clocked logic. The trim code on its pins is set by the host for the present temperature and supply.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input common mode | 1.05 V |
| Output swing for the HD3 figure | 200 mVppd |
| Load | 1 pF per side and 20 kohm differential |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Trim

Every unit carries a Gm proportional to 24 + code, so codes 0 to 31 span 0.63 to 1.45 times the Gm of the typical code 14, and one code step moves every integrator by about 2.6 % near typical. The code holds the delay only near the temperature and supply at which it was found. The host must find it again when either moves, for example from a delay measurement. A code held from -40 to 85 C does not keep the group delay within 25 ns +-5 %. On a tt die, for example, the search finds code 10 at -40 C and code 19 at 85 C, both at 1.62 V, against code 14 at 27 C and 1.8 V, and each step moves the delay by about 2.6 % (`make trim-reach`, schematic chain). The code at each corner was searched by bench trim on the chain with the third-cut unit and sections, on the schematic. The search takes the code whose band-mean group delay from 20 to 30 MHz lies closest to 25.0 ns, ties going to the lower code. The committed table, which every testbench reads, is:

| Corner | Code | Group delay, 20 to 30 MHz |
|---|---|---|
| tt | 14 | 24.65 to 24.73 ns |
| ss_cold | 16 | 25.19 to 25.36 ns |
| ff_hot | 9 | 24.94 to 25.08 ns |

The delays are from bench ac at those codes (schematic chain). The range also covers the ends of supply and temperature. On tt and on the transistors and passives of ss_cold and ff_hot, at 1.62 and 1.98 V and at -40 and 85 C, the search lands between code 2 (ff_hot's at -40 C and 1.98 V) and code 28 (ss_cold's at 85 C and 1.62 V), and the group delay at the found code stays within 24.51 to 25.36 ns (`make trim-reach`, schematic chain). The rows trim_reach_fast_cold and trim_reach_slow_hot hold those two ends in CI, and the design's corner crossings record every case.

## Performance

The table and plots in this section are from the second cut (its unit and sections, the constant-gm kd_bias, section 1 extracted, codes 12, 17 and 7) and were not made again. README.md gives every row of the present chain (third-cut unit and sections on the schematic, codes 14, 16 and 9), from one run of each bench at each corner.

Each figure names its source: extracted (section 1 from its drawn layout, the other blocks from their schematics), model (the Verilog-A chain) or schematic. The extracted and model figures come from `signoff run signoff/kohdelay.toml` in `bash .ci/run` on a fresh clone, at the codes of the trim table. A row marked not met stands in the pending list with its figure.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| Tone-burst delay at 25 MHz | 23.75 to 26.25 ns | 25.54 ns | 25.87 ns | 24.46 ns | extracted, function |
| Group delay, 20 to 30 MHz | 23.75 to 26.25 ns | 24.67 to 25.06 ns | 24.91 to 25.35 ns | 24.53 to 25.13 ns | extracted, ac |
| Phase delay against group delay | within 5 % | 1.00 to 3.39 % | 0.57 to 3.08 % | -1.01 to 1.74 % | extracted, ac |
| Insertion gain (not met at ff_hot) | 0 +-1.5 dB | -0.96 to -0.57 dB | -0.62 to -0.03 dB | -3.51 to -3.35 dB | extracted, ac |
| Gain ripple | at most 1 dB | 0.40 dB | 0.59 dB | 0.16 dB | extracted, ac |
| HD3 at 20 MHz, 200 mVppd (not met at ss_cold, ff_hot) | at most -35 dBc | -35.2 dBc | -30.8 dBc | -31.4 dBc | extracted, hd3 |
| Input noise at 25 MHz (not met) | at most 40 nV/rtHz | 64.4 | 53.3 | 83.9 | extracted, noise |
| Power, no signal (not met) | at most 10 mW | 12.82 mW | | | extracted, power |
| Delay yield, 100 samples | at least 95 % | | 100 % | | extracted, mismatch |
| Delay sigma, 100 samples | at most 0.25 ns | | 0.127 ns | | extracted, mismatch |
| CMFB phase margin, 9 loops at codes 0 and 31 | at least 55 deg | 79.3 deg | 88.1 deg | 78.0 deg | extracted, cmfb |
| Late CM ripple after a kick, 9 nodes | at most 1 mV | 0.029 mV | 0.118 mV | 0.012 mV | extracted, kick |
| Follower-bias loop margin | at least 55 deg | 73.6 deg | 74.5 deg | 72.5 deg | schematic, biasloop |
| Reference after a 100 us supply ramp | at least 5 uA | 20.1 uA | 12.4 uA | 32.1 uA | schematic, startup |
| Trim code | 1 to 30 | 12 | 17 | 7 | extracted, trim |
| Trim table against the search | 0 LSB | 0 | 0 | 0 | extracted, trim |
| Model against transistors, group delay at 25 MHz | within 3 % | 0.67 % | 0.69 % | 0.69 % | model and extracted, model |
| Model group delay, 20 to 30 MHz | 23.75 to 26.25 ns | 24.53 ns at 25 MHz | 24.77 ns at 25 MHz | 24.48 ns at 25 MHz, 24.38 ns lowest in the band | model, model |
| HD3 stretch | at most -45 dBc | -35.2 dBc | -30.8 dBc | -31.4 dBc | extracted, hd3 |
| Group delay, 20 to 40 MHz (stretch) | 23.75 to 26.25 ns | up to 27.3 ns | | | extracted, ac |

The worst of the nine CMFB loops and of the nine kick nodes is given. The follower-bias loop and the start-up bench hold kd_bias and the followers alone, so they are schematic figures. The stretch rows gate nothing and were not pushed in this cut.

The group delay, phase delay error and gain at the three corners are drawn below (bench ac, extracted section 1). The shaded bands are the limits and the light column is the 20 to 30 MHz band. Above 30 MHz the delay of section 1, which runs slow on its drawn wiring, lifts the group delay out of the stretch window.

![Group delay, phase delay error and gain at the three corners](delay_corners.png)

The input-referred noise density is nearly flat across the band (bench noise_density, extracted section 1). Its 25 MHz point equals bench noise.

![Input noise density](noise_density.png)

With mismatch, 100 fixed-seed samples at ss_cold with code 17 all hold the group delay within the window at every point (bench mismatch, extracted section 1). With mismatch in kd_bias alone (`make bias-mismatch`) the sigma is 0.124 ns, so the shared bias sets nearly all of it.

![Band-mean group delay of 100 mismatch samples](mismatch_histogram.png)

The plots are drawn by `make plots` (python3 -m kohdelay.figures) from its own signoff sim runs of benches ac, noise_density and mismatch.

## Behavioural model

model/kohdelay.va describes the followers and the allpass sections with ddt integrators and plain arithmetic, so each section reads like its node equations. Every unit adds its Gm with a cubic term, its input, reverse and output admittance and a white noise current. Bench model takes these figures from block runs of kd_ota, kd_cmfb, kd_sf_in and kd_sf_out under kd_bias at the same corner and code, reads the MIM arrays and the wiring (extracted for section 1) from the netlist, and then simulates the model chain and the transistor chain side by side. The model's group delay at 25 MHz lands within 0.7 % of the transistors' at every corner (table above). Its noise reads about 12 % high (71.9, 60.3 and 92.3 nV/rtHz at tt, ss_cold and ff_hot against 64.4, 53.3 and 83.9), which no row judges.

The model carries the long spectra and the array statistics, recorded in "Model studies" with the commands that made them (make model-spectra and make model-array, model chain at codes 12, 17 and 7). At 200 mVppd its HD3 is -34.8, -28.9 and -38.1 dBc at tt, ss_cold and ff_hot, and two-tone IM3 around 20 MHz lies 8.5 to 11 dB under HD3. The model's HD3 agrees with bench hd3 within 0.4 dB at tt but reads 6.7 dB low at ff_hot, because its only nonlinearity is each unit's cubic term. Over 64 channels at ss_cold the band-mean delay spreads by a sigma of 62 ps when every unit is drawn on its own and 161 ps when one draw moves every unit of a channel, as the shared bias does. The transistor chain's 0.127 ns lies between them.

| Swing (mVppd) | HD3 tt | HD3 ss_cold | HD3 ff_hot |
|---|---|---|---|
| 100 | -46.9 dBc | -41.1 dBc | -50.1 dBc |
| 200 | -34.8 dBc | -28.9 dBc | -38.1 dBc |
| 400 | -22.4 dBc | -16.2 dBc | -25.9 dBc |

![Band-mean group delay of 64 model channels](array_delay_histogram.png)

## Layout

![kd_allpass1](kd_allpass1_layout.png)

The drawing below is the second cut's kd_allpass1, drawn by layout/kd_allpass1.tcl in Magic from its schematic netlists. That script cannot draw the third-cut unit, so the present section is not drawn yet and the chain runs on its schematic. The drawing holds 18 kd_ota units, three kd_cmfb and interleaved MIM arrays with dummies, in 0.886 mm2. It has no DRC error in the kit's KLayout deck or in Magic, and it matches its schematic (1870 devices, signoff/kd_allpass1.toml). The section's delay at 25 MHz, between its input followers and section 2, is:

| Corner | Extracted, codes 12, 17, 7 | Schematic, codes 7, 13, 3 |
|---|---|---|
| tt | 4.71 ns | 2.80 ns |
| ss_cold | 4.67 ns | 2.66 ns |
| ff_hot | 4.68 ns | 2.79 ns |

For the second cut the section_delay row was not met. The section's nodes are set by unit capacitance, so the drawn wiring of about ten times the schematic's estimate slows it whatever its unit count. The third-cut section 1 delays 3.15, 3.28 and 3.21 ns on its schematic at tt, ss_cold and ff_hot (codes 14, 16 and 9), and its row reads 3.13 to 3.39 ns.

## Known limits

Gain at ff_hot, noise and power miss their limits on the third cut (README.md has the figures). The gain spread comes from the unit's output conductance, which still moves by about 1.9 % of Gm from ss_cold to ff_hot, and the noise and power from the unit count that the MIM and swing rules leave. The sections are fitted over 20 to 30 MHz only, so the stretch band to 40 MHz is not held. At a full 200 mVppd output the -45 dBc HD3 stretch row fails at ff_hot. kd_allpass1 is not drawn for the third cut. Every such item stands in the pending list with its figure, and the design notes explain where each comes from.
