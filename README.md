# kohdelay

Kohdelay is a fully differential gm-C true-time-delay cell for SKY130. It holds 25 ns of flat group delay, with the phase delay equal to it, from 20 to 30 MHz, and sits in each baseband channel of a phased-array receiver.

A long delay built from lowpass Padé cells needs many cells, because their flat band shrinks as the delay grows. Kohdelay uses bandpass delay synthesis instead (section III.B of "Robust and Efficient Design of On-Chip Compact Delay Units Based on Bridged T-Coil", H.-T. Lin and A. Weisshaar): three second-order allpass sections, each peaking above the band, whose centre frequencies and Q are fitted together so that the sum of their delays is flat inside it. Each section is a two-integrator gm-C loop made of identical transconductor units, and a 5-bit trim switches current slices in every unit to move all the integrators together.

```
 inp/inn -> kd_sf_in -> kd_allpass1 -> kd_allpass2 -> kd_allpass3 -> kd_sf_out -> outp/outn
   (vcm)       |             |              |              |             |
 trim[4:0] -> kd_bias ------ tail lines, CMFB and follower biases, vcm_core
```

## Blocks

| Block | View | Contents |
|---|---|---|
| kd_ota | xschem | unit transconductor: degenerated PMOS pair in six current slices (weights 30, 1, 2, 4, 8, 16) with degenerated NMOS loads |
| kd_cmfb | xschem | resistive common-mode sense and error amplifier on the tail lines |
| kd_bias | xschem | constant-gm reference with start-up, trim switches, follower biases and vcm_core |
| kd_sf_in, kd_sf_out | xschem | NMOS input and PMOS output source followers, body on source |
| kd_allpass1..3 | SPICE | one allpass section each, from kd_ota units, kd_cmfb and MIM arrays |
| kohdelay | SPICE | the chain |

## Ports

| Port | Use |
|---|---|
| vdd, vss | 1.62 to 1.98 V supply, -40 to 85 C |
| inp, inn | input, common mode at vcm, driven through 50 ohm per side |
| outp, outn | output into 1 pF per side and 20 kohm differential |
| vcm | input common-mode reference, 1.05 V, no DC current |
| trim0..trim4 | static binary trim code, CMOS levels |

## Results

This is the first cut: every block is transistors and every row has its bench. Each figure below comes from the schematic netlist (xschem cells, SPICE sections) with the trim code of the committed table, run with `signoff sim signoff/kohdelay.toml BENCH --corner CORNER`. Rows not met stand in signoff/pending with their figures.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Tone-burst delay at 25 MHz | 23.75 to 26.25 ns | 25.14 ns | 26.16 ns | 23.85 ns | function |
| Group delay, 20 to 30 MHz | 23.75 to 26.25 ns | 24.80 to 25.58 ns | 24.59 to 25.17 ns | 24.48 to 25.61 ns | ac |
| Phase delay against group delay | within 5 % | -3.33 to -1.14 % | -2.54 to -0.88 % | -4.99 to -1.97 % | ac |
| Insertion gain (not met) | 0 +-1.5 dB | 1.07 to 3.12 dB | 2.27 to 4.14 dB | -2.24 to 0.33 dB | ac |
| Gain ripple (not met) | at most 1 dB | 2.05 dB | 1.87 dB | 2.57 dB | ac |
| HD3 at 20 MHz, 200 mVppd (not met) | at most -35 dBc | -31.2 dBc | no figure (output 48 mVppd, not 200) | -29.8 dBc | hd3 |
| Input noise at 25 MHz (not met) | at most 40 nV/rtHz | 62.4 | 47.5 | 88.4 | noise |
| Power (not met) | at most 10 mW | 10.36 mW | | | power |
| CMFB phase margin, 9 loops, codes 0 and 31 | at least 55 deg | 105.3 to 116.3 | 106.1 to 117.0 | 104.4 to 115.6 | cmfb |
| Reference after a 100 us supply ramp | at least 5 uA | 20.1 uA | 12.5 uA | 32.1 uA | startup |
| Trim code | 1 to 30 | 19 | 27 | 11 | trim |

With mismatch, 100 fixed-seed samples at ss_cold with code 27 in every sample all kept the group delay within the window, and the sigma of the band-mean delay was 0.128 ns (bench mismatch, schematic; limits 95 % and 0.25 ns). The model row and the drawn section are not built yet.

## Running it

On a fresh machine with the tools below, this sets up and runs the chain at the typical corner (trim search, then the tone-burst and ac benches):

    python3 -m pip install numpy scipy pytest && make netlists && signoff sim signoff/kohdelay.toml function --corner tt && signoff sim signoff/kohdelay.toml ac --corner tt

This is the test command, which CI runs:

    make check

`make check` runs the pytest suite and then `signoff run` on each configuration in signoff/. The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

Other targets: `make fit` (synthesis and sizing), `make trim` (trim search at every corner, writes trim/codes.spice), `make blocks` (block benches).

## Documents

doc/datasheet.md holds the figures with their sources, doc/design_review.rst the findings of the plan's review, and doc/notes.md the design failures met on the way.
