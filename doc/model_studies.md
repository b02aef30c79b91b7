# Model studies

The Verilog-A model of kohdelay (model/kohdelay.va) stands in for the transistor chain where a transistor run would take too long: long spectra at every corner, and many channels with drawn mismatch. It holds the input and output followers (kd_follower_model) and the three allpass sections (kd_allpass_model). Every kd_ota unit of a section is a transconductor with the cubic i = gm (v + k3 v^3), and its loading comes from the unit's own y parameters. The model bench (`signoff sim signoff/kohdelay.toml model --corner CORNER`) measures these parameters in block runs at the corner's trim code and writes them to model_parameters.toml, with section 1's capacitance taken from its extracted layout. The studies below read that file and run the model chain with the chain bench's 50 ohm source resistors and its 1 pF and 20 kohm load. Neither study runs in CI.

| Study | Command | What it runs | Result |
|---|---|---|---|
| Spectra | `make model-spectra` | model bench at tt, ss_cold and ff_hot, then `python3 -m kohdelay.studies spectra build/studies/model --out build/studies/spectra` | HD3 and IM3 against output swing, build/studies/spectra/spectra.md |
| Array | `make model-array` | model bench at ss_cold, `signoff sim signoff/kohdelay.toml model_unit --corner ss_cold --samples 30 -j 2`, then `python3 -m kohdelay.studies array ... --channels 64 --seed 1` | delay spread of 64 channels, build/studies/array/array.md and array_delay_histogram.png |

Both targets need `make model` (the compiled model) and the extracted section 1, and they keep their runs in build/studies. The spectra take about 5 minutes and the array about 4, most of it in the model bench. The figures below come from one run of `make model-spectra model-array`.

## Spectra

Each record is a transient of the model chain with a 0.1 ns step. The first microsecond is dropped so that the chain settles, and the 4 us after it are written by `linearize`. The record then holds whole periods of every tone (80 periods of 20 MHz, and 0.5 MHz bins), so the spectrum needs no taper. The drive is set from the chain's small-signal gain, measured from the differential source to the differential output in an ac run of the same deck. A single 20 MHz tone gets half the named swing as its peak. For the two-tone test at 19.5 and 20.5 MHz each tone gets a quarter, so that their sum peaks at the named swing and each tone alone swings half of it. HD3 is the line at 60 MHz against the tone. Each IM3 product (18.5 and 21.5 MHz) is given against the tone next to it. The swings in the tables are the measured peak-to-peak differential outputs.

We also run every corner with k3 = 0 at 100 mVppd, which gives the numerical floor of the records. The floor lies between -190 and -204 dBc at every corner, and the study fails if any figure comes within 20 dB of it.

### tt, code 12

The gain from the source to the output is 0.898 at 20 MHz.

| Named swing (mVppd) | One tone (mVppd) | HD3 (dBc) | Two tones (mVppd) | IM3 at 18.5 MHz (dBc) | IM3 at 21.5 MHz (dBc) |
|---|---|---|---|---|---|
| 100 | 100.1 | -46.9 | 100.0 | -57.9 | -56.6 |
| 150 | 150.3 | -39.8 | 150.2 | -50.8 | -49.5 |
| 200 | 200.7 | -34.8 | 200.6 | -45.8 | -44.4 |
| 300 | 303.6 | -27.6 | 303.4 | -38.5 | -37.1 |
| 400 | 412.2 | -22.4 | 411.9 | -33.2 | -31.8 |

### ss_cold, code 17

The gain from the source to the output is 0.930 at 20 MHz.

| Named swing (mVppd) | One tone (mVppd) | HD3 (dBc) | Two tones (mVppd) | IM3 at 18.5 MHz (dBc) | IM3 at 21.5 MHz (dBc) |
|---|---|---|---|---|---|
| 100 | 100.3 | -41.1 | 100.2 | -51.1 | -49.7 |
| 150 | 151.1 | -34.0 | 151.0 | -43.9 | -42.6 |
| 200 | 203.1 | -28.9 | 202.9 | -38.8 | -37.4 |
| 300 | 314.7 | -21.6 | 314.5 | -31.2 | -29.8 |
| 400 | 447.1 | -16.2 | 446.3 | -25.4 | -24.1 |

### ff_hot, code 7

The gain from the source to the output is 0.690 at 20 MHz.

| Named swing (mVppd) | One tone (mVppd) | HD3 (dBc) | Two tones (mVppd) | IM3 at 18.5 MHz (dBc) | IM3 at 21.5 MHz (dBc) |
|---|---|---|---|---|---|
| 100 | 99.9 | -50.1 | 99.8 | -60.9 | -59.6 |
| 150 | 149.7 | -43.1 | 149.6 | -53.8 | -52.6 |
| 200 | 199.3 | -38.1 | 199.1 | -48.8 | -47.5 |
| 300 | 297.9 | -30.9 | 297.7 | -41.6 | -40.4 |
| 400 | 396.4 | -25.9 | 396.2 | -36.5 | -35.3 |

### Reading the spectra

HD3 and IM3 both rise by about 12 dB for every doubling of the swing, as a cubic term gives. The measured swing stays within 2 % of the named one up to 200 mVppd. Above that the chain's gain grows with swing at tt and ss_cold (447 mVppd for 400 named at ss_cold) and falls by 1 % at ff_hot. k3 is negative at every corner, so every unit compresses. We read the growth as the units that damp node b and load the output losing conductance along with those that carry the signal.

A memoryless cubic would put IM3 2.5 dB under HD3 at the same peak swing. In the model chain IM3 sits 8.5 to 11 dB under HD3, and the product at 21.5 MHz is 1.2 to 1.4 dB above the one at 18.5 MHz at every corner and swing. The distortion is made inside the sections, and the level at which it reaches the output depends on the frequency it falls at, so the chain's HD3 and IM3 cannot be converted into one another by the usual rule.

### Model against transistors

The transistor figures are bench hd3 (20 MHz, 200 mVppd) with section 1 extracted, at the same codes.

| Corner | Code | Model HD3 (dBc) | Transistor HD3 (dBc) | Model less transistors (dB) |
|---|---|---|---|---|
| tt | 12 | -34.8 | -35.2 | +0.4 |
| ss_cold | 17 | -28.9 | -30.8 | +1.9 |
| ff_hot | 7 | -38.1 | -31.4 | -6.7 |

The model agrees with the transistors within 0.4 dB at tt. It reads 1.9 dB worse at ss_cold and 6.7 dB better at ff_hot. The model's only nonlinearity is each unit's memoryless cubic, measured once at 20 MHz and 170 mV differential peak (k3 of -0.71, -1.58 and -0.38 /V2 at tt, ss_cold and ff_hot). The followers, the output conductance, the CMFB and any frequency dependence of the unit's distortion are linear or missing in the model. The corners spread over 9 dB in the model against 4.4 dB in the transistors, so at ff_hot most of the transistor chain's HD3 comes from something that the model leaves out. We have not tuned k3 to close the gap, and the model's HD3 at ff_hot must not be used in place of bench hd3.

## Array delay spread

The array study builds 64 channels at ss_cold (code 17), each a model chain with its own drawn units and MIM devices, and measures the band-mean group delay from 20 to 30 MHz and the delay at each of the 21 points in the band. The numbers are drawn with numpy from a fixed seed (1), and every channel is one ac run of the model deck.

The unit spread comes from 30 mismatch samples of bench model_unit at ss_cold, with signoff's fixed seeds. Each sample gives one unit's gm, cin, cout, gout and k3.

| Figure | Mean | Sigma |
|---|---|---|
| gm | 121.06 uS | 0.74 uS (0.612 %) |
| cin | 62.84 fF | 0.105 fF (0.167 %) |
| cout | 29.12 fF | 0.154 fF (0.528 %) |
| k3 | -1.580 /V2 | 0.0275 /V2 (1.74 %) |

Each sample also redraws kd_bias, so the 0.612 % holds the shared bias as well as the unit's own mismatch, and the two cannot be told apart from these samples. We run every channel in two readings that bound the result:

- In the per-unit reading each of the n units of a path gets its own draw, and the path's scale_xx (scale_ab for the path from node a to node b, and so on) is the mean of the n draws. This treats the whole 0.612 % as the unit's own mismatch, so the bias part averages out.
- In the shared reading every path of every section gets the same scale, as a bias shift would give. This treats the whole 0.612 % as bias.

Only gm is drawn. The spread of cin and cout is not drawn, because the model has one cin and one cout for all the units of a section.

The MIM devices on nodes a and b are drawn in both readings alike. The kit varies each device by sw_mm_cmim / sqrt(wc lc mult), with wc and lc its drawn sides plus the kit's edge, and sw_mm_cmim is read from the kit's global model parameters. A node takes the mean of its two sides, because the model's c_a and c_b are per side of a differential node. The devices come from the sections' source netlists, and a device from a node to the CMFB sense is left out, as the model bench leaves it.

| Section | Node | MIM devices a side | Each (fF) | Sigma of each (%) |
|---|---|---|---|---|
| 1 | a | 1 | 51.3 | 0.098 |
| 1 | b | 1 | 51.3 | 0.098 |
| 2 | a | 1 | 51.3 | 0.098 |
| 2 | b | 1 | 51.3 | 0.098 |
| 3 | a | 5 | 234.1 | 0.046 |
| 3 | a | 1 | 115.3 | 0.065 |
| 3 | b | 3 | 234.1 | 0.046 |
| 3 | b | 1 | 150.2 | 0.057 |

The nominal chain, with no draws, has a band-mean group delay of 24.846 ns.

| Reading | Band-mean sigma (ps) | Band-mean max - min (ps) | Largest sigma at one point (ps) | Largest max - min at one point (ps) |
|---|---|---|---|---|
| per unit | 61.7 | 294.8 | 62.9 | 312.1 |
| shared | 160.6 | 805.4 | 178.1 | 893.0 |

![Band-mean group delay of 64 model channels](array_delay_histogram.png)

The histogram is the model chain at ss_cold with code 17, 64 channels, seed 1 and 30 unit samples, drawn by `make model-array` (`python3 -m kohdelay.studies array build/studies/model/ss_cold/spec/model/ss_cold/model_parameters.toml build/studies/unit_ss_cold --channels 64 --seed 1 --out build/studies/array --plot doc/array_delay_histogram.png`). It shows each channel's band-mean delay less the nominal one.

The shared reading follows from the delay's inverse dependence on gm (0.612 % of 24.85 ns is 152 ps), and the MIM devices add little to it. The transistor chain gives a sigma of 127 ps in 100 samples at ss_cold with code 17 (bench mismatch), and 124 ps with mismatch in kd_bias alone (`make bias-mismatch`). The bias thus sets nearly all of the spread, and the shared reading is the closer of the two. It still reads high, because the unit samples carry the unit's own mismatch in the same 0.612 %. Both readings stay under the 0.25 ns limit of the mismatch_sigma row, but the per-unit reading alone understates the channel-to-channel delay error by more than half.
