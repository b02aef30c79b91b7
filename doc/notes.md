# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures name the bench, corner and netlist (schematic unless said otherwise).

## kd_ota

The second cut of the unit keeps the six slices and the split-tail pairs and changes everything around them: L=1 inputs at 0.6 um a weight, one 88 kohm strip a weight (W=0.35 L=87, the kit's narrowest res_high_po), L=2 loads split 3 to 1 between vbl and vcmfb on 3.5 kohm of degeneration, and one cross-coupled lvt finger on slice 0. Bench ota at code 14 gives 127 uS at 108.8 uA (1.17 mS/mA), F = 2.18, HD3 -45.5 dBc at 340 mVppd and -0.8 % output conductance a side at tt. The entries below are what did not work on the way.

**A cascode does not fit under the input.** The input's gate and drain both sit at vcm_core, so the input and a PMOS cascode share only Vsg less the 170 mV opposite swing (0.53 V at ff_hot). With lvt Vdsat of 0.2 to 0.3 V both devices fell into triode, Gm dropped 10 to 30 % and the output conductance did not improve (bench ota, tt, L=1 W=1.25 and L=0.5 W=0.625 inputs with an L=0.5 cascode). We cancel the drain conductance with a cross-coupled finger instead.

**Moderate inversion does not buy Gm per mA at a fixed HD3.** Every input size from L=0.35 to L=2 lands at 1.22 to 1.34 mS/mA at -45 dBc (bench ota, tt), because HD3 follows I/Gm a side whatever the inversion level. The same unit pushed to 1.51 mS/mA gives -39.0 dBc. Lower density buys 10 % of Gm per mA for two to five times the input capacitance, so we stayed at 1.17 mS/mA and the plan's 1.5 mS/mA stays unmet.

**The cross-coupled finger follows slice 0 alone.** Its share of Gm falls as the code rises, so the output conductance a side moves from -3.4 % at code 0 to +1.0 % at code 31 (bench ota, tt), and it is +2.3 % at ff_hot.

**Resistor widths must be the kit's.** A first sizing used one strip a slice, 0.35 um wide a weight. The kit's res_high_po only comes in 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the degeneration is now one 0.35 um strip a weight and the load resistors are 2.85 um wide.

**Bench bias against chain bias.** Bench ota feeds every unit 1.25 uA a weight. kd_bias gives 0.77 uA at ss_cold and 2.02 uA at ff_hot, and at ss_cold the unit's HD3 at 340 mVppd is then -38.5 dBc where the bench reads -44.6 dBc. We tried taking half the tail current from the Vgs/R follower-bias loop (0.93 uA a weight at ss_cold), but a mirror large enough to keep the bias offset in its delay budget loads vx with about 3 pF, and the loop margin fell from 74 to 14 deg (bench biasloop, tt). The tail current still comes from the constant-gm core alone.

**Earlier attempts (first cut).**

**Gm per mA is 40 % of the plan.** The plan counted about 3 mS per mA at -45 dBc, but a degenerated pair at 110 uA cannot hold -45 dBc at 340 mVppd above about 140 uS (bench ota, tt: 144 uS at -45.0 dBc, 137 uS at -46.2 dBc). We kept the linearity and took the lower Gm. Noise and power follow from it (see the chain below).

**Input capacitance made the low-Q sections impossible.** The first cut used W=2 L=1 input devices a weight, which gave 250 fF a side (bench ota, tt). Section 2 (47 MHz, Q 0.52) needs a node b of less than that, so the synthesis found no sizing. The inputs are now W=0.5 L=1 a weight (110 fF), with the degeneration cut from 165 to 110 kohm a weight to win back Gm: 117 uS at -47.9 dBc (bench ota, tt).

**Output conductance is 5 to 8 % of Gm a side, not 1 %.** Most of it is the drain resistance of the lvt input devices (3.3 % at L=1), the rest the loads. A self-cascode and longer inputs were tried (3.6 % and 3.3 %, the latter with 634 fF of input). A real cascode needs a gate bias that tracks the input, which no pin gives. Open.

**Bench mistakes.** The first HD3 drive put vid/2 on each side and read a false -31 dBc. A pure-integrator CM loop in the bench left vcmfb with no DC path. Both were fixed in the bench.

## kd_ota, third cut (not in the chain)

This unit was built and measured in its block bench, but it is not in the committed chain. No section sizing on it keeps two thirds MIM on every node a and b (see the synthesis entries below), and the second cut's sections are sized for the second cut's unit, so the chain keeps that unit until the sections can be sized again.

The third cut of the unit keeps the six slices and the split tails and shrinks everything that hangs on the signal nodes. Each slice is one lvt input device a side with one W=0.42 L=0.5 finger a weight, one W=2 L=2 tail a side and one degeneration resistor of one 96 kohm strip a weight (W=0.35 L=95, the kit's mult set to the weight). The inputs share one n-well on vdd. The loads are L=1 (W=15 on vbl and W=5 on vcmfb a side) on 3.5 kohm, and a cross-coupled pair (MXP, MXN) whose tail copies a load finger cancels the inputs' drain conductance. The figures below are at code 14, under the V/R kd_bias of the chain (bench ota with the table code set to 14 in a copy of its deck).

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| Gm, current | 140.6 uS, 115.5 uA | 144.2 uS, 105.8 uA | 142.5 uS, 127.9 uA | |
| Gm per current | 1.22 mS/mA | 1.36 mS/mA | 1.11 mS/mA | at least 1.2 at -45 dBc |
| HD3 at 340 mVppd | -45.3 dBc | -44.1 dBc | -46.3 dBc | -45 dBc or better |
| cin, cout a side (with wire loads) | 45.2, 43.9 fF | 45.1, 45.5 fF | 45.6, 43.4 fF | |
| (cin + cout)/Gm | 0.63 ns | 0.63 ns | 0.62 ns | at most 0.6 ns |
| Output conductance a side, codes 0, 14, 31 | -2.3, -1.4, +0.1 % | -3.4, -2.3, +1.8 % | +0.2, +1.4, +2.7 % | within 2 % |
| Noise factor F | 2.33 | 2.22 | 2.44 | 2.0 at tt, 2.2 at ff_hot |

Against the second cut (1.51 ns, F = 2.18, -3.4 to +2.3 % output conductance) the capacitance per Gm falls to 0.62 to 0.63 ns and the output conductance no longer rests on one finger. The misses are the capacitance by 5 %, the output conductance at codes 0 and 14 at ss_cold, code 0 at tt and code 31 at ff_hot, HD3 at ss_cold by 0.9 dB, Gm per current at ff_hot, and the noise factor. The estimated wire loads (8 fF on each input, 12 fF on each output) take 0.14 ns of the 0.63 ns. The entries below are what did and did not work on the way (bench ota, schematic, under kd_bias at the table codes 12, 17 and 7 unless said otherwise).

Bench ota against the code, with the table code changed in a copy of its deck (HD3 stays within 0.05 dB of the table above at every code):

| Corner | Code | Gm (uS) | Current (uA) | cin (fF) | cout (fF) | Output conductance a side (%) | F |
|---|---|---|---|---|---|---|---|
| tt | 0 | 95.9 | 78.9 | 39.6 | 42.2 | -2.27 | 2.71 |
| tt | 4 | 108.7 | 89.3 | 41.2 | 42.6 | -2.04 | 2.58 |
| tt | 8 | 121.4 | 99.8 | 42.8 | 43.1 | -1.81 | 2.46 |
| tt | 14 | 140.6 | 115.5 | 45.2 | 43.9 | -1.43 | 2.33 |
| tt | 20 | 159.8 | 131.2 | 47.7 | 44.9 | -1.00 | 2.22 |
| tt | 27 | 182.2 | 149.5 | 50.5 | 46.7 | -0.37 | 2.11 |
| tt | 31 | 194.9 | 159.9 | 52.1 | 48.2 | +0.12 | 2.06 |
| ss_cold | 0 | 98.3 | 72.3 | 39.9 | 43.0 | -3.37 | 2.58 |
| ss_cold | 4 | 111.4 | 81.9 | 41.4 | 43.5 | -3.18 | 2.45 |
| ss_cold | 8 | 124.5 | 91.5 | 42.9 | 44.2 | -2.90 | 2.35 |
| ss_cold | 14 | 144.2 | 105.8 | 45.1 | 45.5 | -2.26 | 2.22 |
| ss_cold | 20 | 163.9 | 119.9 | 47.3 | 47.5 | -1.22 | 2.11 |
| ss_cold | 27 | 186.8 | 136.1 | 49.9 | 51.8 | +0.51 | 2.01 |
| ss_cold | 31 | 199.9 | 145.2 | 51.4 | 55.8 | +1.79 | 1.96 |
| ff_hot | 0 | 97.2 | 87.3 | 39.6 | 42.1 | +0.24 | 2.87 |
| ff_hot | 4 | 110.2 | 98.9 | 41.3 | 42.4 | +0.57 | 2.72 |
| ff_hot | 8 | 123.1 | 110.5 | 43.0 | 42.8 | +0.88 | 2.59 |
| ff_hot | 14 | 142.5 | 127.9 | 45.6 | 43.4 | +1.35 | 2.44 |
| ff_hot | 20 | 162.0 | 145.2 | 48.2 | 44.0 | +1.80 | 2.32 |
| ff_hot | 27 | 184.7 | 165.4 | 51.2 | 45.0 | +2.38 | 2.21 |
| ff_hot | 31 | 197.6 | 177.0 | 52.9 | 45.8 | +2.75 | 2.16 |

**Short inputs cut the capacitance but raise the drain conductance.** With L=0.35 inputs at 0.42 um a weight, cin fell from 134 to 38 fF at tt, but the output conductance rose to 21.7 % of Gm a side (bench ota, tt, bench tail bias, no cancelling device). At L=0.5 it is 9.4 %, at L=0.75 6.3 % and at L=1 4.8 %, with cin of 51, 75 and 101 fF. We took L=0.5 and cancel the rest. HD3 still follows I/Gm, so the degeneration went from 88 to 96 kohm a weight to hold -45 dBc.

**The n-well on vdd keeps the inputs saturated at ff_hot.** With the n-well on the source (bench ota, bench tail bias), the inputs' Vsd (equal to their Vsg, since gate and drain sit at vcm_core) left them near triode at ff_hot, and the output conductance was 8.0 % there against 0.3 % at tt after cancellation. The body effect grows with Vsb, which is largest at ff_hot, so tying the well to vdd raises Vsg most where it is needed. The same unit then gave 2.6 % at ff_hot and cin fell from 49 to 45 fF, because the well no longer loads the source nodes.

**A cascode with a bias made inside the unit failed.** A shared PMOS cascode a side, with its gate from a diode stack under a small pair that senses the input common mode, left the inputs with 0.24 V of Vsd and Gm fell from 137 to 95 uS (bench ota, tt, bench tail bias). The input and the cascode share Vsg less the 170 mV of opposite swing, which a square-law estimate puts at about 0.3 V for both at ff_hot, and a tracking gate bias needs vcm_core, which no pin of kd_ota carries. A cascode needs a new bias line from kd_bias or kd_cmfb and a change of every section netlist, so this cut cancels instead. To see whether such a line would pay, the unit without its cancelling pair got a shared lvt cascode a side in a copy of bench ota at tt, with its gate held at vcm_core less a fixed step by an ideal source. With W=16 L=0.35 and steps of 0.1 to 0.5 V, or W=24 and 32 at L=0.5 with 0.4 and 0.45 V, the output conductance stayed between +3.2 and +6.5 % a side and Gm fell to 114 to 131 uS. A small step starves the inputs' Vsd, and a large one pushes the cascode into triode at the output's low peak, so within this common mode a cascode alone does not reach 2 % and would still need cancelling.

**The cancelling pair's tail must follow the load current.** Tails for the pair from every tail line (one long device a slice) followed the code exactly, but the pair then ran in weak inversion, and its gm over the corners moved the output conductance from -7.1 % at ss_cold to +2.6 % at ff_hot. A tail copied from a load finger (MXS, MXSN at vbl on the load degeneration nodes, mirrored by MXD and MXT) keeps the pair near moderate inversion, and the spread at the table code is -1.8 to +0.8 %. The pair's gm still grows a little slower than the code, so the output conductance rises by 2.4 to 5.2 % of Gm from code 0 to code 31. Giving MXS its own degeneration resistor instead of the load nodes keeps its noise out of the outputs (F of 2.29 against 2.37 at tt), but its current then drifts from the loads' over the corners and the output conductance spreads to -4.5 % at ss_cold and +2.4 % at ff_hot.

**The loads' I R is set by ss_cold at code 31.** The load drop grows with the code, while vcm_core does not. With 4.4 kohm (0.24 V at the table code) the loads left saturation at ss_cold code 31 and the output conductance reached 9.4 % there. At 3.5 kohm it is 1.8 %, but F at tt rose from 2.14 to 2.37. At tt the noise splits into inputs and degeneration 40 %, loads 36 %, tails 16 % and the cancelling devices 9 % (ngspice noise contributions in bench ota, tt).

**kd_cmfb's replica follows the new unit.** The replica inputs are L=0.5 at 0.42 um a weight with the n-well on vdd, and the replica load MRL (and its copy MD) is W=4.5 L=1, a quarter of the unit's W=20 less 10 %. The 10 % makes up for the cancelling pair's current into the outputs, and the common-mode error on bench cmfb_loop is then below 1.5 mV at every corner and code (29 to 38 mV at ff_hot with W=5).

## kd_cmfb

A Miller capacitor straight from vsense gave -30 to 60 degrees of margin, so the capacitor is now driven from an lvt follower of vsense. An earlier NMOS-input amplifier behind PMOS followers ran its output device into triode at ff_hot and was replaced by a PMOS pair reading vsense and vref.

## kd_cmfb, second cut

The common-mode loops of the first cut oscillated (a 66 MHz limit cycle of 1.1 Vpp on node a of section 1 at ss_cold), and the old cmfb bench could not see it because it measured the outer loop with an inner buffered-Miller loop already closed. The second cut makes each node the dominant pole of its loop. A quarter-scale replica of one unit side makes vbl for the three quarters of the load current that is fixed, and the error amplifier drives a diode at vcmfb that steers the remaining quarter. A 60 nA integrator into vcmfb removes the CM offset. The cmfb bench now breaks each loop at vcmfb with Tian's probe and judges every unity crossing.

**Replica 2.3 to 5 % high.** Narrow fingers carry more current per width (a 0.5 um finger carries 1.9 times as much per um as a 2 um one). The replica tails are now copied slice by slice in 2 um fingers, with one 0.5 um finger for half a finger, which holds the error within 1.2 %.

**The replica alone leaves 50 to 75 mV of CM offset.** The replica's drain sits at vbl while the units' drains sit at vcm_core. Proportional gain high enough to remove it cost the margin of the 12- to 14-unit nodes, so a slow integrator acts on vcmfb instead.

**vcmfb out of the amplifier's reach.** With L=2 loads vcmfb sits at 0.8 to 1.25 V, above the amplifier's tail at some corners, so two folded mirrors carry its output onto vcmfb.

**Slow mirrors cost margin.** Folding mirrors at L=2 gave 48.6 deg at ff_hot code 0. At L=0.5, with 40 % less amplifier gain, the worst loop has 79 deg (bench cmfb, ff_hot).

**A coarse time step hid a limit cycle.** With a 2 ns maximum step the kick bench damped the first cut's 110 MHz limit cycle from 18.7 to 0.42 mV, so the bench holds the step at 0.2 ns. On the first cut's kd_cmfb four of nine nodes read over 1 mV (18.7 mV on node a of section 1, bench kick, tt).

**The earlier margin figures were wrong.** The first cut's 105 to 117 deg came from the old method. They are replaced by the bench cmfb figures in the README.

## kd_bias and the followers

**False operating point.** With the kit's pw2dn diode on the replica node, `op` reported vcm_core at 1.95 V, above vdd, with no warning. The p-well junctions are now labelled capacitors valued from that model at ss_cold, and every bench's operating point was compared with the settled transient.

**Input follower gain.** nfet_01v8_lvt at L=0.15 gave 0.93 at tt and 0.90 at ff_hot because of gds. L=0.25 gives 0.98 (bench sf_in, every corner).

**Followers starved at ss_cold.** The constant-gm current falls to 0.64 of typical at ss_cold, which left sf_out at 0.941. The follower biases now come from a separate Vgs/R loop, which oscillated at 6 MHz during start-up until it got a 1.8 pF dominant-pole MIM.

**Core offset.** The first core mirror (80/5) gave 0.50 mV by hand from the kit's Pelgrom figures. The larger core gives 0.29 mV in 40 mismatch samples at ss_cold.

**V/R tail reference.** The constant-gm core gave the units 0.77 uA a weight at ss_cold and 2.02 uA at ff_hot, so their I R fell at ss_cold (HD3 of the new unit -37.6 dBc at ss_cold code 17, bench ota). The tail line now comes from an amplifier (MA1 to MA5) that holds the top of RREF at vcm, and MP5 (32 tail units) feeds RREF, four of the units' 0.35 um strips in parallel. vcm is the external 1.05 V reference and meets only a gate. Each unit's tail current times its degeneration is then a ratio of strips times 1.05 V, and bench bias gives 1.28, 1.18 and 1.40 uA a weight at tt, ss_cold and ff_hot, against resistors at nominal, +14 % and -15 %. HD3 at ss_cold came back to -44.1 dBc. The core now only biases the amplifier, the start-up and the follower loop.

**The amplifier ran out of range at ss_cold.** The tail units need 1.27 V of Vsg at ss_cold, so tl0 sits at 0.35 V. A W=20 L=4 amplifier pair held its own tail too high to pull tl0 that far and left vr at 1.041 V. A W=2 L=8 pair sits lower and gives 1.048 V with 35 dB of loop gain (61 dB at tt). A probe copy of kd_bias broken at MP5's gate by Tian's method, run outside the project benches, gives 68 to 69 deg of margin with one unit's tails on tl0 and 89 to 90 deg with fifty, at tt, ss_cold and ff_hot. The 1.8 pF CT on tl0 sets the dominant pole when few tails load it.

**Start-up and mismatch.** Bench startup gives 20.4, 19.1 and 22.3 uA at tt, ss_cold and ff_hot. In 30 mismatch samples of bench bias at ss_cold the tail line moves by 0.62 mV (sigma), about 0.7 % of the tail current at the tail units' gm/I. We expect most of it to come from MP5's own threshold, a single 128 um2 device like the second cut's tail diode, but did not split it. The chain's bias-mismatch run (make bias-mismatch) was not run on this cut.

## Synthesis and sections

**Two definitions of output conductance.** Bench ota prints the per-side conductance, while the synthesis takes the differential one, which is half of it. The first section sizing used the per-side figure as differential, doubled the losses and overshot the gain by 5 to 8 dB (bench ac, tt, code 14). unit.toml now holds half the bench figure.

**The plan's swing and gain limits leave no sizing with this unit.** With the measured input capacitance and losses, node b of sections 1 and 3 already carries more capacitance than it wants, and no unit set holds the gain within 0.5 dB of 0 dB and every input within 1.7 times the output. The first cut (FIRST_CUT in kohdelay.synth) searches a 3 dB window and a swing of 4, and leaves node b at the least MIM device where the parasitics already exceed the wanted value. That is why gain, ripple and HD3 miss.

**The synthesis model and the chain disagree on gain.** The model predicts 0.4 dB at 25 MHz for the chosen sizing, and the chain gives 2.1 dB there (bench ac, tt, code 19). The model also puts the noise at 73 nV/rtHz against 62 from bench noise at tt. The node losses and unit capacitances in the model need calibrating against a single section before the next sizing.

## Synthesis, second cut

The synthesis is now calibrated in situ on bench section_alone (each section alone between its own input follower and the next stage): gain within 0.3 dB at 60 of 63 points and noise within 5.2 % at tt, ss_cold and ff_hot. It takes in the CMFB capacitance, the units' in-situ output conductance and Gm under kd_bias, the input follower as R plus C, and kd_sf_out's negative input conductance on section 3.

**Node b cannot reach two thirds MIM.** Each Gq unit brings its own input and output capacitance and M Gin outputs to node b (about 308 fF a side), while node b's whole capacitance per Gq is only 2 Q gm/wr (707, 445 and 494 fF in sections 1 to 3). Node b is therefore set by gate capacitance whatever the counts, and only a unit with about three times less input capacitance or shared pairs would change that.

**Summing-node poles.** The output summing nodes are loaded by the next section's gates, which puts their poles at 40 to 70 MHz and adds up to 4 ns each. The fit takes them in and sizes each section on its share of the delay with the real load.

**ss_cold ran out of trim.** Above about code 20 the loads leave saturation at ss_cold, and the constant-gm bias gives 13 % less Gm than bench ota. Sizing tt at code 8 brought the searched codes to 7, 13 and 3.

**Gain spread between corners.** The output conductance is -0.4 % of Gm at tt and about +1.3 % at ff_hot code 3. On nodes with 10 to 17 writers this moves the gain by about 3 dB from tt to ff_hot, which no sizing removes.

**Noise, three attempts.** The first cut gave 62.4 nV/rtHz at tt and 88.4 at ff_hot on 10.36 mW. Attempt 1 (59 units) gave 66.7 at tt on 11.89 mW (bench noise, tt, code 8). Attempt 2, the sizing now committed, gives 64.4 at tt and 83.1 at ff_hot on 11.46 mW (benches noise and power at the searched codes). The best sizing within 9 mW (41 units) gives 72.0 at tt with 3.2 dB of ripple. The calibrated model stays above 60 nV/rtHz at tt at any current, because the output summing nodes and node a of sections 2 and 3 carry 75 % of the noise and every Gm there brings its own noise factor of 2.2. The noise row is out of reach with this unit and stays unmet with 83.1 nV/rtHz at ff_hot as its best figure.

## Noise breakdown

Bench noise_breakdown (make noise-breakdown) splits the input-referred noise at 25 MHz by block and section node. On the first cut at tt (62.4 nV/rtHz in all) the output summing nodes gave 57 % and node a 33 %, with section 2's output node the largest at 28.9 nV/rtHz. On the committed sizing at tt code 7 (64.4 nV/rtHz) the largest are section 2's output node (37.3), section 2's node a (28.2), section 3's output node (23.1), section 3's node a (22.6), section 3's node b (19.1) and section 1's output node (18.5). At ff_hot (83.1 nV/rtHz) they are 46.3, 34.7, 33.8, 32.1, 24.5 and 21.1. The followers give 5.8 and 5.3 at tt, the source 1.3.

## Layout of kd_allpass1

**Wiring ten times the estimate.** The drawn section carries 625, 1289 and 1020 fF of wiring a side on nodes a, b and the output, where the schematic estimates about 10 fF a node and 8 to 12 fF a unit pin. About 90 % of it is inside the 340 um long units (80 fF on each input, 97 fF on each output). Its delay at 25 MHz is 5.36 ns extracted against 2.80 ns on the schematic (bench section_delay, tt, code 7).

**The extracted section ran seven times slower.** Magic writes every finger as its own device, so signoff's extraction of kd_allpass1 holds 6149 devices, and one ac of the chain on it took 150 s against 7 s on the schematic. make extract now merges the fingers that share nets, model and size into one device with m and the kit's mult (881 devices). The kit divides each mismatch draw by the square root of mult, so a merged device varies as its fingers' mean. The ac of the chain takes 22 s and its figures agree with the unmerged netlist to four digits (bench ac, tt, code 7).

**Section 1 cannot be sized back on its extracted loads.** Its nodes a and b hold 40 fF of MIM a side against about 600 and 1200 fF of unit capacitance on the schematic, so its frequencies follow Gm over the unit's own capacitance and not the unit count. With 79 fF of drawn wiring on each unit input and 96 fF on each output, the synthesis model puts section 1's natural frequency with no MIM at 64 MHz against 122 MHz on the schematic (tt, code 8), which matches the doubled delay. We trimmed the chain around the slow section instead (codes 12, 17 and 7 against 7, 13 and 3). The band delay came out flatter than on the schematic, at 24.67 to 25.07 ns at tt (bench ac, extracted section 1, code 12), but every unit now runs about 7 % more current (power 12.82 mW at tt) and row section_delay stays unmet at 4.71 ns (tt, code 12). Only a unit with less capacitance per Gm, or a shorter unit layout with less wiring per pin, would bring the section back.

**A second GDS loses the resistor layer.** A second GDS written in one Magic session lacks RPM (86/20), so every poly resistor extracted as res_generic_po. The script writes one GDS.

**Magic's MIM generator clamps plates at 30 um.** kd_cmfb's 32 by 32 um capacitor came out smaller and failed LVS. The limit is the generator's and not a rule, so the script raises it, and DRC stays clean.

**Other DRC faults met.** Full-length contact strips on shared ring sides broke mcon.2 and met1.2, metal 3 within 1.34 um of a MIM broke capm.11, and turned snake resistors left RPM slivers (rpm.1a). Each was fixed in the drawing procedures.

## Chain

**Large-signal collapse at ss_cold (first cut).** At ss_cold the first chain delivered 48 mVppd where 200 mVppd was expected (bench hd3, ss_cold). This note first blamed tail headroom, but the operating point gave 0.296 V of tail Vsd there. The cause was the common-mode limit cycle on node a of section 1, and with the second kd_cmfb every ss_cold figure was taken again.

**Burst delay against group delay.** The tone-burst delay is 26.16 ns at ss_cold and 23.85 ns at ff_hot (bench function), while the group delay at 25 MHz stays within 24.5 to 25.6 ns (bench ac). Both are inside the row, but the 1 ns gap at ss_cold is not explained yet and may come from the same large-signal problem.

**Rows still missed after three sizings.** Gain, HD3 and power have been measured on three netlists (benches ac, hd3 and power at tt, ss_cold and ff_hot). The first cut (39 units, code 19) gave -31 dBc of HD3 and 10.36 mW, with gain and ripple out of their rows. The second sizing on the schematic (58 units, codes 7, 13 and 3) gave HD3 of -38.8, -33.0 and -34.2 dBc, gain down to -2.38 dB at ff_hot and 11.46 mW. The same sizing with section 1 extracted (codes 12, 17 and 7) gives -35.2, -30.8 and -31.4 dBc, gain down to -3.51 dB at ff_hot and 12.82 mW, while ripple is now met at every corner (0.40, 0.59 and 0.16 dB). These are sizings of the whole chain rather than fixes aimed at each row, and each miss comes back to the unit (1.17 mS/mA at -45 dBc, output conductance that moves by 1.7 % of Gm from tt to ff_hot, noise factor 2.2). The rows stand in the pending list with these figures.

**Burst delay is a phase delay.** A ten-cycle burst occupies about 2.5 MHz around 25 MHz, so the cross-correlation of bench function peaks where the carriers line up, at the phase delay of the tone, and the envelope only picks the period. pytest feeds the measurement a burst with 24 ns of group delay and 9 deg of extra phase lag and reads 24.99 ns, the phase delay. On the schematic chain at ss_cold (code 17 of the extracted table) the burst read 23.80 ns, where bench ac gave a phase delay of 23.51 ns and a group delay of 22.87 ns at 25 MHz. So most of the gap is the phase-delay error of the chain at 25 MHz, which its own row holds within 5 %, and about 0.3 ns remains, which we have not split between the large signal and the slope of the group delay across the burst.

**V/R bias in the second cut's chain.** With kd_bias's V/R tail reference and the second cut's unit and sections, the trim search finds codes 11, 9 and 13 at tt, ss_cold and ff_hot (extracted section 1), against 12, 17 and 7 with the constant-gm core, so the corners need almost the same code. HD3 at 200 mVppd moves to -35.6, -35.1 and -30.3 dBc (from -35.2, -30.8 and -31.4), the gain at ff_hot to -3.80 to -3.71 dB (from -3.51 to -3.35), the delay sigma of 100 ss_cold samples to 0.082 ns (from 0.127), and the power to 12.73 mW. The ff_hot corner now carries less tail current than with the constant-gm core, which is where its HD3 and gain went.

## Behavioural model

**The first cubic term had the wrong sign.** Bench model takes each unit's cubic term from two periods of its output current at 20 MHz. The first cut turned the third harmonic back by the phase of the drive as well as by the unit's own lag, which flips its sign, so every unit came out expanding (k3 of +0.72 /V2 at tt). The phase is now taken from the current against the drive alone, and pytest checks the term on made-up currents with a known k3 and lag. The units compress (k3 of -0.71, -1.58 and -0.38 /V2 at tt, ss_cold and ff_hot).

**The model's noise reads high.** With every unit's noise factor from its own block run, the Verilog-A chain gives 71.9, 60.3 and 92.3 nV/rtHz at tt, ss_cold and ff_hot against 64.4, 53.3 and 83.9 from bench noise (bench model, extracted section 1, codes 12, 17 and 7). The cause is not found yet. No row judges the model's noise, and the noise figures of this IP come from bench noise. With the model bench's block runs as they are now, the model reads 64.5, 53.1 and 83.2 nV/rtHz against 65.2, 53.4 and 84.8 from bench noise (extracted section 1, codes 11, 9 and 13), within 2.5 %. The cause of the earlier 12 % was not isolated.

**The model's HD3 misses the ff_hot corner.** At 200 mVppd the model gives -34.8, -28.9 and -38.1 dBc against -35.2, -30.8 and -31.4 dBc from bench hd3 (make model-spectra). Its only nonlinearity is each unit's memoryless cubic, so at ff_hot most of the transistor chain's distortion comes from parts that the model holds linear (followers, output conductance, CMFB). The long spectra are trusted at tt and as trends only.


## Kick, loop and short benches

The kick and cmfb benches now find their nodes in the section netlists. Every kd_cmfb instance names the pair that it senses and the vcmfb net that it drives, so the same code serves the summing-node sections (nodes a, b and the output), the capacitively fed ones (nodes a and b, with b on the output pins) and the gain stage. On the present chain at tt the cmfb bench gives 82.6 to 100.9 deg over the nine loops at codes 0 and 31, as before, and on a trial chain of the capacitively fed form with its gain stage 83.0 to 97.4 deg over seven loops. `make kick-nodes` kicks one node at a time at the table code, three runs side by side. On the third-cut schematic chain at tt and code 8 every node settles after its own kick: 0.0010 to 0.0036 mV on the nodes of sections 1 and 2, 0.0073 and 0.0051 mV on section 3's nodes b and o, and 0.0747 mV on section 3's node a. With another node kicked, node 3a reads 0.011 to 0.012 mV and is the worst node of every run, so that much is its own ripple under the tone. The nine runs took 17 minutes. Run one after another, they had stopped at the bench's 30-minute time-out after five nodes, so kick --each now runs three nodes side by side.

**The tone leaves a steady CM ripple of several millivolts.** With a 200 mVppd, 20 MHz tone at the input, every node carries a common-mode ripple at 40 MHz from the even-order products of the units, 0.4 to 3.9 mVpp before and after the kick alike (bench kick, tt, code 0). Peak-to-peak alone would fail every node for a response that is not a settling fault. The bench therefore takes off the mean of the ten tone periods in the late window before it reads the peak-to-peak, which leaves 0.014 to 0.043 mV on the same run. A ringing node still reads its ringing: a 110 MHz tank kicked as the bench kicks it reads over 1 mV in pytest, and a 40 MHz ripple of 2.5 mVpp on a node that settles reads under 10 uV. An oscillation locked to a harmonic of the tone would be taken for the tone.

**Code 31 oscillated under the tone with the constant-gm bias.** At tt and code 31 eight of the nine nodes read 1.2 to 18.5 mV (section 1 node b the worst, section 3 node a 0.43 mV), and the same ripple is there before the kick. A rerun that saved the differential voltages shows a differential oscillation at 154 MHz, 122 mV in amplitude on section 1's node b and 17 mV at the chain output, steady from 0.5 to 2 us. The tone mixes it into the common mode at 134, 174 and 308 MHz. Without the tone the same code settles to 0.004 to 0.023 mV, so the oscillation needs the large signal to start. The cmfb bench cannot see it because it is a differential loop. That run was on the schematic chain with the second cut's constant-gm kd_bias at code 31. With the V/R kd_bias and the drawn section 1, the same bench settles at every corner and both codes (0.0061 to 0.071 mV at tt, 0.014 to 0.093 mV at ss_cold, 0.0023 to 0.076 mV at ff_hot, bench kick, extracted section 1), so the cause is not found, and `make kick-nodes` is the tool for the next cut.

**Short benches against their faults.** With code 7 at tt in a copy of a schematic-chain table, trim_table reads 0 (25.78, 25.16 and 24.59 ns at codes 6, 7 and 8), the model reads 25.01 to 25.53 ns, the MIM slip 27.43 to 28.05 ns, and a stale code (8) reads -1. The missing unit capacitance gives 6.79 to 7.01 ns and fails the row in any case. A table left one code off moves the model's band delay by about 2.5 %, so the MIM slip is caught only while the table is right.

**A floating MIM tied to vss hides in the group delay.** On a trial chain of the capacitively fed form (tt, code 31, where it delays 25.1 to 27.6 ns), section 2's floating MIM tied to vss brings the band delay to 24.6 to 25.3 ns, which the group_delay row would pass. Bench section_shape reads each section's gain at 300 MHz against its gain at 1 MHz, which an allpass keeps equal. It gives -4.5, -5.9 and -6.1 dB for the three trial sections and -13.2 dB for section 2 with the fault. The summing-node sections read -11.6 to -17.8 dB because of their summing-node poles, so the row (at least -10 dB) and its fault can only come in with the new sections.

**The kick now comes at 0.5 us.** The bench ran 1 us of the tone before the kick, while the tone's own start settles within a few hundred nanoseconds (the slowest section pole, 49.45 MHz at Q 3.37, decays with a time constant of about 22 ns). The kick now comes at 0.5 us and the run ends at 1.5 us, so the late window keeps its place 0.5 to 1 us after the kick and the run is a quarter shorter. At tt both codes read 0.0011 to 0.3116 mV over the 18 node readings against 0.0010 to 0.3109 mV with the kick at 1 us, each node within 0.0009 mV of its old figure (bench kick, schematic chain). The pytest tank case moved with it.

**The chain benches run on KLU.** Every analysis of the chain starts with an operating point that direct Newton iteration does not find, so ngspice steps gmin for about 13 s at tt (670 iterations), and each ac run of the cmfb bench repeats it. With KLU in place of Sparse the operating point takes about 10 s and a transient half the time. The decks of the ac, function, hd3, power, startup, kick, cmfb and trim benches now set KLU, and the noise decks keep Sparse. At tt the figures are the same as on Sparse to the printed digit (ac, function 25.073 ns, hd3 -47.89 dBc, cmfb 88.18 to 96.73 deg, kick 0.0011 to 0.3116 mV, startup 20.415 uA, power 11.741 mW, trim_table 0), and the runs took 204 s (function), 308 s (hd3), 354 s (cmfb) and 300 s (kick, against 451 s on Sparse) beside other work on the machine. With the kick at 0.5 us as well, `bash .ci/run` on a fresh clone with an empty HOME took 1252 s, against 2877 s before (make check 1236 s, with the kohdelay spec items in 1081 s, its five faults in 154 s and pytest's 280 s beside them), and every row gave the same worst, least and greatest figures as the run before it except the kick, whose worst moved from 0.4482 to 0.4493 mV (ss_cold).

On the trial chain of the capacitively fed form every node settles under the tone, at 0.017 to 0.36 mV at code 0 and 0.010 to 0.51 mV at code 31 (bench kick, tt, section 1 node a the worst at code 31).

The model reads the form of each block from its netlist. On the trial chain at tt and code 12 the model gives 37.09 ns at 25 MHz against 37.16 ns from the transistors (0.20 %, bench model).

## Synthesis, third cut

The synthesis now carries the capacitively fed form (architecture, "The allpass section") beside the summing-node form. A fed section's output is its node b. A floating MIM Cx = K Cb runs from the section input to node b, gqin = K gq units feed the input into node b inverted and gbain = K gba feed it into node a, with K a ratio of whole units (gqin/gq = gbain/gba) and Cx a whole number of 6 by 6 um devices. The loss of the sections' K and of the followers is made up in one Gm-R gain stage (kd_gain, gg input units over gl load units) before kd_sf_out. Because each Cx ties a node b to the node b before it, the model solves the whole chain as one nodal network rather than section by section.

The kit's cap_mim_m3_1 model has no bottom-plate capacitance. We estimate it from Magic's metal3 figures in the kit's tech file (12.37 aF/um2 and 40.99 aF/um) on a plate 0.14 um larger than the top plate on each side. That is 1.52 fF on a 75.6 fF device (2.0 %). It is placed on the section input, which is node b of the section before, and the netlist carries it as an estimated load (cwxp, cwxn).

**Calibration.** Bench section_alone (adapted so that node b is the section output, and section 3 drives kd_gain and kd_sf_out) was run on the trial netlists below at code 14 with the present kd_ota. The in-situ corrections of the second cut were kept unchanged. The table gives model minus bench.

| Corner | Section | Gain 20 / 25 / 30 MHz (dB) | Group delay at 25 MHz | Own noise at 25 MHz |
|---|---|---|---|---|
| tt | 1 | -0.05 / -0.28 / -0.52 | -0.6 % | +1.4 % |
| tt | 2 | +0.24 / +0.16 / +0.02 | +0.8 % | -1.0 % |
| tt | 3 | +0.08 / +0.02 / -0.07 | +0.3 % | -0.5 % |
| ff_hot | 1 | -0.01 / -0.15 / -0.31 | -0.2 % | +4.9 % |
| ff_hot | 2 | +0.14 / +0.07 / -0.01 | -3.8 % | +2.6 % |
| ff_hot | 3 | +0.02 / -0.04 / -0.11 | -4.0 % | +3.2 % |
| ss_cold | 1 | +0.00 / -0.24 / -0.50 | -1.4 % | -2.8 % |
| ss_cold | 2 | +0.38 / +0.31 / +0.10 | +9.3 % | -5.3 % |
| ss_cold | 3 | +0.16 / +0.13 / +0.05 | +5.1 % | -4.9 % |

Noise is within 5.3 % everywhere, so the noise row of the calibration is met. Gain is within 0.3 dB at 22 of 27 points, which misses the 0.3 dB aim. Three misses are at 30 MHz on section 1, whose node b is the most overloaded in this trial (its Cx over the whole of node b is well below gqin/gq), so its gain there follows every error in the node capacitance. The other two are section 2 at ss_cold, which also runs 9.3 % slow in the model. We have not found the cause yet. A gm error would move the three sections alike, and they move by -1.4, +9.3 and +5.1 % at ss_cold. On the whole trial chain at tt (code 12) the model gives 35.61 to 37.38 ns of group delay, -12.29 to -10.76 % of phase-delay error, 5.84 to 7.14 dB of gain and 51.1 nV/rtHz, against 35.61 to 37.50 ns, -12.21 to -10.85 %, 5.44 to 7.52 dB (bench ac) and 50.1 nV/rtHz (bench noise).

**The fed form has no sizing under the MIM rule.** Node b of section k holds its own Cx, the next section's Cx (whose far end is node b of section k+1, not ground) and the unit and wiring capacitance P. So K_k Cb_k + K_k+1 Cb_k+1 + P_k must fit in Cb_k. With equal node sizes that leaves K near 0.5 in every section even with ideal units, and the chain then needs a gain stage of about 8 whose noise, and the noise of the later sections referred through the K before them, sets the floor. The estimate quoted in the architecture (2.7 unit-equivalents with K near 1) leaves the next section's Cx off node b. Raising the impedance level from one section to the next by a factor r relaxes this to K_k + r K_k+1 below 1 - P_k/Cb_k, but the unit counts then grow by 1/r per section. The sizing tries all six orders of the sections and K = n/d for d up to 6, with at most 12 units a section, and a fit that leaves MIM below zero or under two thirds of any node a or b is refused. With the projected unit no combination passes in any order, even without the power limit. With up to 20 units a section the few that pass have K of 1/5 to 2/5 and a screened noise near 490 nV/rtHz. With the estimated unit of tests/cases (0.21 ns of capacitance per Gm) a sizing passes, at K = 1/2 in every section and 162 nV/rtHz at tt.

**The summing node folded into the next section's inputs** was evaluated by counting and not sized. Section k+1's Gin and Gd units must then read section k's input and node b as two groups in the ratio Gd/GL and Ge/GL, and section k+2's read three nodes, because the folded output of section k+1 contains that of section k. The summing node's own writers go away, but the next section's input units grow by (Gd + Ge)/GL, which is 2 at K = 1 and M = 2, and every ratio must stay a whole number. The last section keeps its Gm-R output, which is where the follower loss is made up.

**Form comparison** (`python3 -m kohdelay.synth --unit` on the projected unit at code 8: the present unit with (cin + cout)/gm = 0.6 ns, F = 2.0 at tt and 2.2 at ff_hot, output conductance within 1 %). Neither form keeps two thirds MIM on every node a and b, so both rows are the best sizing with that rule left out. The fed trial's MIM below zero is cut to the least device, so its delay shape and gain are those of the netlist and not of the fit.

| Form | Noise tt (nV/rtHz) | Noise ff_hot | Units | Power (mW) | Gain over corners (dB) | Largest swing | K of each section | Gain stage |
|---|---|---|---|---|---|---|---|---|
| Summing node | 59.8 | 86.2 | 48 | 10.1 | -1.54 to +1.13 | 1.45 | 1, 0.75, 1.33 | none |
| Capacitively fed | 52.6 | 84.3 | 39 | 8.6 | -3.16 to +4.85 | 5.01 | 2/3, 2/3, 2/3 | 4/1 |

| Form | 1a | 1b | 2a | 2b | 3a | 3b |
|---|---|---|---|---|---|---|
| Summing node | 0.80 | 0.58 | 0.92 | 0.11 | 0.88 | 0.09 |
| Capacitively fed (fit, before the cut) | 0.87 | 0.74 | 0.54 | 0.67 | 0.60 | 0.47 |

The follower loss is -0.68 dB at tt. The fed trial lacks 982, 893 and 415 fF of room on node b of its three sections (placed in the order Q 0.52, 0.685, 1.22). Noise at ff_hot is set by the trim as much as by the form. ff_hot trims down to codes 0 to 5, where the model's unit has 98 to 115 uS and a noise factor of 2.5 to 2.7, against 109 uS and 2.15 at tt and code 8.

**On the new kd_ota figures.** The unit figures of the new kd_ota (0.66 ns of capacitance per Gm at tt, F = 2.37 at tt and 2.62 at ff_hot) give the same picture. Neither form keeps the MIM rule. The summing-node trial reads 63.0 and 87.9 nV/rtHz at tt and ff_hot on 58 units (11.9 mW), with node b shares of 0.13, 0.08 and 0.06. The fed trial reads 56.8 and 88.7 nV/rtHz on 39 units (8.7 mW), with K of 2/3, 2/3 and 1/2, a gain stage of 5/1 and 1362 and 660 fF too much on node b of its first two sections. Note that those figures were taken under kd_bias at the table codes (12, 17 and 7), while the synthesis reads a unit file as code 14 on the bench's fixed tail and applies its own in-situ gm scale and code table on top. The sizing on them therefore counts the bias twice, and the unit file or the in-situ table must change before a sizing on the new unit is trusted.

**Choice.** We keep the summing-node form. Its node b limit falls with the unit's capacitance (node b of section 2 reaches two thirds MIM at 25 units with the projected unit), while the fed form's limit comes from the next section's Cx and stays with any unit. The fed form's noise advantage in the table (about 7 nV/rtHz at tt) belongs to a netlist whose node b is overfull. Neither form meets the 36 nV/rtHz or 9 mW targets on the projected unit, so the third cut needs a unit with less capacitance and noise factor than projected here, or fewer units on node b.

**Trial chain.** The fed trial sized on the projected unit (python3 -m kohdelay.sections --unit FILE --trial) simulated with the present unit: bench ac at tt (code 12) gave 35.61 to 37.50 ns, -12.21 to -10.85 % phase-delay error, 5.44 to 7.52 dB of gain and 2.08 dB of ripple, and bench noise at tt gave 50.1 nV/rtHz. The delay was long because the present unit brings 2.5 times the projected capacitance to every node. Because no form passes the MIM rule (see the next section), spice/ and the two section benches are back to the second cut's summing-node chain, and the trial netlists and kd_gain are no longer in the tree. `python3 -m kohdelay.sections --trial` writes them again, and the section benches then need node b as the section output and kd_gain between section 3 and kd_sf_out. Benches kick and cmfb and the model now read the form from the netlist. kohdelay.noisebreak still names the summing-node groups and nodes, so it cannot read fed netlists. The second cut's summing-node sections are kept in tests/cases/summing for the calibration test.

## Synthesis, bounded wr/Q

Node b's whole capacitance a side is 2 Q gq gm/wr, and every gq unit puts its own cin + cout a side on it, so the gq units alone take tau wr/(2 Q) of node b, with tau = (cin + cout)/gm. The factor 2 is there because a unit's per-side capacitance counts half in the differential half-circuit, which the calibration on bench section_alone confirms (a factor of 2 in capacitance would show as a factor of 2 in frequency). On the hand fit that share is 0.11, 0.17 and 0.15 at tau = 0.6 ns, and 0.13, 0.20 and 0.18 for the new kd_ota at code 8 (0.71 ns in the model). The model gives the same figures. So the gq units alone do not rule out two thirds MIM. What fills node b is the rest of its writers and readers (gab, gba, gin and ge in the summing form, gqin, gbain and the next section's Cx in the fed form), the CMFB and the wiring.

**Fits with a ceiling on wr/Q.** `python3 -m kohdelay.synth --bounds` fits fr and Q with wr/Q at most the ceiling in every section and Q at most 4, minimax on group and phase delay, once over 20 to 30 MHz and once over 20 to 40 MHz. The Q limit is there because a free fit parks a spare section far out of band at a Q of 30 or more. The search is SLSQP from a grid of starts, so it is not global, and at 2.0e8 rad/s the band fit did not improve on the 20 to 40 MHz one.

| Sections | wr/Q at most (rad/s) | Fit over | Group delay error 20 to 30 MHz | Phase delay error 20 to 30 MHz | Group / phase error 20 to 40 MHz | fr (MHz) / Q |
|---|---|---|---|---|---|---|
| 3 | none (hand fit, 5.7e8) | 20 to 40 MHz | 0.03 % | 0.02 % | 0.04 / 0.03 % | 69.7/1.22, 47.2/0.52, 56.1/0.685 |
| 3 | 3.5e8 | 20 to 30 MHz | 0.27 % | 0.27 % | 9.6 / 0.8 % | 62.4/1.36 twice, 32.1/0.58 |
| 3 | 3.5e8 | 20 to 40 MHz | 1.08 % | 1.08 % | 1.08 / 1.08 % | 67.3/1.21 twice, 32.4/0.60 |
| 3 | 3.0e8 | 20 to 30 MHz | 0.61 % | 0.61 % | 23.8 / 1.9 % | 56.9/1.93 twice, 28.7/0.60 |
| 3 | 3.0e8 | 20 to 40 MHz | 1.90 % | 1.90 % | 1.90 / 1.90 % | 65.3/1.45 twice, 30.1/0.63 |
| 3 | 2.5e8 | 20 to 30 MHz | 1.45 % | 1.45 % | 76 / 5.8 % | 49.4/3.37 twice, 25.6/0.64 |
| 3 | 2.5e8 | 20 to 40 MHz | 4.00 % | 4.00 % | 4.00 / 4.00 % | 60.9/2.10 twice, 27.3/0.69 |
| 3 | 2.25e8 | 20 to 30 MHz | 5.89 % | 5.89 % | 5.89 / 5.89 % | 58.0/2.74 twice, 26.1/0.73 |
| 3 | 2.0e8 | 20 to 30 MHz | 8.78 % | 8.78 % | 8.78 / 8.78 % | 54.5/3.95 twice, 25.2/0.79 |
| 4 | 3.5e8 | 20 to 30 MHz | 0.27 % | 0.28 % | 9.5 / 0.8 % | 186/3.49, 68.0/1.67, 58.2/1.30, 32.2/0.58 |
| 4 | 3.0e8 | 20 to 30 MHz | 0.64 % | 0.64 % | 27.6 / 2.2 % | 61.8/2.97 twice, 56.7/2.35, 28.8/0.60 |
| 4 | 3.0e8 | 20 to 40 MHz | 2.04 % | 2.04 % | 2.04 / 2.04 % | 71.8/1.92 three times, 30.3/0.64 |

In every fit the lowest section (25 to 32 MHz, Q near 0.6) sits on the ceiling, and it is this broad section that carries the flat part of the delay. The upper sections pair up at the same fr and Q. The error grows quickly below 3e8 rad/s: the architecture gives the fit 0.01 % of the 5 % and leaves 2 % for mismatch, so a fit error of 0.27 % (3.5e8) still fits beside trim and shape, 0.61 % (3.0e8) eats a third of the mismatch share, and 1.45 % (2.5e8) leaves only 0.55 %. Below about 2.3e8 the fit alone is over 5 %. A fit over 20 to 30 MHz gives up the stretch band (the group delay at 40 MHz is off by 10 to 76 %), while a fit over 20 to 40 MHz holds both bands at three to four times the error. A fourth section did not lower the error at any ceiling in our search, because the broad lowest section stays on the ceiling whatever the others do. We would not add one.

**Unit file and the trim code.** The synthesis now reads how a unit file was taken from two keys, at top level or in a corner's table: bias (fixed_tail or kd_bias) and code. A file without them is read as code 14 on bench ota's fixed tail, which is how the second cut's files were taken, and keeps the in-situ gm scale of IN_SITU (0.873, 1.001 and 1.213 at ss_cold, tt and ff_hot). A file with bias = "kd_bias" drops that scale, because kd_bias already sets the tail current, and at_code starts from the file's own code. The new kd_ota file states in its header that it was taken at code 14 under kd_bias but has no keys yet, so we sized on a copy with bias = "kd_bias" and code = 14 added at the top. The gout shift, node capacitance and follower terms of IN_SITU are still applied, and the code table is still the second cut's unit.

**Ranking.** The summing-node sizing used to rank node a's share only and left node b out. It now ranks the MIM share of every node a and b first, ahead of delay, because the rule is not traded. The capacitor refit runs over 20 to 30 MHz when the fit is bounded, since a refit over 20 to 40 MHz pulled node b down to widen the sections again (node b shares of 0.09 to 0.24 at 3.0e8 before the change).

**Form comparison on the bounded fits** (`python3 -m kohdelay.synth --unit FILE --bound B` on the new kd_ota, tt at code 8, follower loss -0.68 dB). No sizing passes the MIM rule in either form, so every row is the best trial with the rule broken. The fed shares count both Cx on node b as MIM and are those of the fit before MIM below zero is cut to the least device.

| Bound | Form | Noise tt (nV/rtHz) | Noise ff_hot | Units | Power (mW) | Gain over corners (dB) | Largest swing | K of each section | Gain stage |
|---|---|---|---|---|---|---|---|---|---|
| 3.0e8 | Summing node | 63.5 | 85.7 | 40 | 9.16 | -2.44 to +2.77 | 1.60 | 1, 1, 0.75 | none |
| 3.0e8 | Capacitively fed | 74.2 | 108.1 | 41 | 9.34 | +0.48 to +5.20 | 3.39 | 2/3, 1/2, 1/2 | 7/1 |
| 2.5e8 | Summing node | 45.6 | 63.1 | 60 | 12.75 | -2.52 to +2.28 | 1.88 | 1, 0.8, 0.75 | none |
| 2.5e8 | Capacitively fed | 80.9 | 113.8 | 43 | 9.70 | +0.44 to +5.08 | 1.71 | 1/2, 2/3, 1/2 | 7/1 |

| Bound | Form | 1a | 1b | 2a | 2b | 3a | 3b |
|---|---|---|---|---|---|---|---|
| 3.0e8 | Summing node | 0.74 | 0.78 | 0.69 | 0.81 | 0.89 | 0.59 |
| 3.0e8 | Capacitively fed (fit) | 0.83 | 0.72 | 0.78 | 0.70 | 0.70 | 0.54 |
| 2.5e8 | Summing node | 0.79 | 0.77 | 0.82 | 0.74 | 0.89 | 0.65 |
| 2.5e8 | Capacitively fed (fit) | 0.67 | 0.80 | 0.86 | 0.81 | 0.58 | 0.66 |

The summing-node form now comes close. At 2.5e8 only node b of the broad section misses, at 0.65, and a wider search (three sizings a budget, up to 30 units a section) gives 0.652 on 70 units and 14.5 mW. At 3.5e8 the best summing trial had node b shares of 0.22, 0.09 and 0.09. The fed form does not move with the ceiling: node b of its first two sections holds 808 and 939 fF (3.0e8) or 1387 and 1095 fF (2.5e8) more than it wants before any MIM to vss, because it also holds the next section's Cx, as in the third cut. Its noise is 74 to 81 nV/rtHz at tt behind a gain stage of 7.

**Choice.** Neither form passes, so spice/ stays the second cut's summing-node chain and no bench was run on a new sizing. The bounded fit helps the summing-node form only, and only at a fit error (1.45 %) that takes most of the mismatch share of the delay budget. The summing trial at 2.5e8 also misses power (12.75 mW against 9), the noise target (63.1 nV/rtHz at ff_hot against 36), the swing limit at ff_hot (1.88 against 1.7), the gain window at every corner (-2.52 to +2.28 dB) and the ripple (0.71 to 1.13 dB in the model before its 0.5 dB bias). Passing the rule on this unit needs less capacitance on the broad section's node b than its readers and writers bring now, for example a unit with less cin + cout per Gm or fewer units there.

## Third cut in the chain

The chain now runs the third-cut kd_ota and kd_cmfb with summing-node sections sized under the MIM rule on the fit with wr/Q at most 2.5e8 rad/s (49.45 MHz at Q 3.37 twice, 25.56 MHz at Q 0.64; `make sections`). Every node a and b holds at least 0.71 of its capacitance in MIM (`make fit`: 0.71, 0.88, 0.78, 0.82, 0.86 and 0.71 for 1a to 3b). kd_allpass1 runs from its schematic, because the present drawing script cannot draw the new unit (see below).

| Section | fr, Q | Gab | Gba | Gq | Gin | Gd | Ge | GL | Units | K |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 49.45 MHz, 3.37 | 3 | 3 | 1 | 2 | 1 | 1 | 1 | 12 | 1 |
| 2 | 49.45 MHz, 3.37 | 4 | 2 | 1 | 3 | 3 | 2 | 4 | 19 | 0.75 |
| 3 | 25.56 MHz, 0.64 | 3 | 1 | 3 | 5 | 3 | 5 | 4 | 24 | 0.75 |

**The screen dropped every sizing that kept the MIM rule.** The synthesis screened each section's unit sets, kept the quietest set for each K and unit count, and judged the MIM share only when it ranked the few chains built from them. The quietest sets are the ones with the most units on node b, so the sets that kept two thirds MIM were gone before the ranking saw them, and the rule read as infeasible. The screen now drops any set under 0.68 on node a or b first (a little above two thirds, because the capacitor fit of the whole chain moves each node by a few percent). With the same unit and the same bounded fit, several sizings of 45 to 60 units then pass the rule. The unbounded hand fit still has none (section 2's node b at Q 0.52), so `make fit` runs on the bounded fit.

**The in-situ gout shift belongs to the second cut's unit.** On the first sizing's sections at code 14 (bench section_alone), the model with the second cut's in-situ corrections put section 3's gain 0.45 dB above the bench at tt, and the chain sizing that followed read 0.9 dB low at tt (bench ac). The shift was fitted to the second cut's unit taken on bench ota's fixed tail, while the new unit file was taken under kd_bias. Without the shift for such a file the model is within 0.18 dB of the bench in gain, within 2.6 % in group delay and within 1 % in noise at every corner:

| Corner | Section | Gain 20 / 25 / 30 MHz, model less bench (dB) | Group delay at 25 MHz | Own noise |
|---|---|---|---|---|
| tt | 1 | +0.05 / +0.05 / +0.05 | +0.5 % | 0.0 % |
| tt | 2 | +0.04 / +0.04 / +0.05 | +0.1 % | 0.0 % |
| tt | 3 | +0.14 / +0.16 / +0.18 | +0.1 % | -0.6 % |
| ff_hot | 1 | +0.05 / +0.05 / +0.04 | +1.7 % | 0.0 % |
| ff_hot | 2 | +0.04 / +0.04 / +0.03 | +0.9 % | 0.0 % |
| ff_hot | 3 | +0.14 / +0.14 / +0.13 | +0.3 % | -0.8 % |
| ss_cold | 1 | -0.02 / -0.01 / +0.00 | -2.6 % | -0.1 % |
| ss_cold | 2 | -0.01 / -0.00 / +0.01 | -2.2 % | -0.2 % |
| ss_cold | 3 | -0.02 / +0.04 / +0.11 | -0.4 % | +0.2 % |

At ss_cold the post of the bench first failed: it found each section's gm scale as the root of the mean delay error, and section 3's band delay is not monotonic in gm near its own 25.6 MHz, so the root had no bracket. The scale is now the least-squares fit to the bench's delay (0.986 to 0.993 at ss_cold, 1.001 to 1.011 at tt and ff_hot).

The unit file now also carries its own bench ota rows against the code, and the model scales the unit by them instead of the second cut's table.

**The first sizing on the new unit broke the swing limit.** With the old calibration the ranking picked 60 units (sections of 17, 19 and 24). On transistors it gave 46.7 nV/rtHz at tt (bench noise, codes 7, 10 and 3), 12.35 mW, -38.6 dBc at tt and gain from -1.50 to -0.75 dB at tt and -3.42 to -2.78 dB at ff_hot (bench ac). The recalibrated model reads the same gains within 0.2 dB, and it shows that this sizing drives section 3's node a to 1.88 times the output at ff_hot, over the 1.7 of the plan. The ranking now takes the 55-unit sizing above, which keeps both rules at 11.74 mW and 57.9 nV/rtHz at tt. Its HD3 is -47.9 dBc at tt, so the swing limit paid for itself.

**Gain spread from tt to ff_hot is still about 2.3 dB.** With codes 8, 11 and 3 the chain's gain is -1.42 to -0.64 dB at tt, -0.41 to +0.36 dB at ss_cold and -3.29 to -2.69 dB at ff_hot (bench ac). The unit's output conductance moves from -1.1 % of Gm a side at ss_cold to +0.7 % at ff_hot (bench ota at code 14), and sections 1 and 2 at Q 3.37 amplify a node loss into gain. No ratio of units takes that out, so insertion_gain stays open at ff_hot.

**The stretch band is given up.** The fit is made over 20 to 30 MHz, so the group delay from 20 to 40 MHz reaches 33.9 ns at 40 MHz (bench ac, tt), against 27.9 ns on the second cut. A fit over 20 to 40 MHz at the same ceiling has 4 % of error in band.

**The present drawing script cannot draw the new unit.** It draws every pfet in its own n-well tied to its source, while the new unit's inputs share one n-well on vdd. `make layout` stops with "drawn in its own well, body must be the source". kd_allpass1 therefore lost its layout key in the chain's configuration, and its DRC, LVS, extraction, section_delay and layout fault stand in the pending list until the section is redrawn. The section_delay window follows the new schematic: 3.23, 3.24 and 3.30 ns at codes 8, 11 and 3 (bench section_delay of kd_allpass1 on its schematic), widened by 3 % to 3.13 to 3.39 ns.

**Where the noise goes now.** Bench noise_breakdown (`make noise-breakdown`, codes 8 and 3) splits the 57.9 nV/rtHz at tt into section 1's output node 31 %, section 3's node b 21 %, node a 16 % and output 8 %, section 2's output 11 %, and the rest under 6 % each. At ff_hot (78.2 nV/rtHz) the shares are 27, 23, 17, 10 and 11 %. Section 1's summing node is written by one unit each of Gd, Ge and GL, so it costs (Gd + Ge + GL)/Gd^2 = 3 unit-equivalents. The 60-unit sizing had 3, 2 and 3 units there (0.89 unit-equivalents), which is most of its lower noise, and it is the first place to spend units once the swing of section 3's node a allows it.

**Burst and group delay agree on the third cut.** The tone burst reads 25.07, 25.03 and 25.58 ns at tt, ss_cold and ff_hot (bench function), against a group delay of 24.88 to 24.98 ns at ss_cold and a phase-delay error of -0.28 to 0.10 % there (bench ac). The 1 ns gap of the second cut at ss_cold came with its 3 % phase-delay error, and it is gone with it. At ff_hot the burst sits 0.3 ns above the group delay, where the phase-delay error is 0.57 to 1.27 %.

**A wider search finds quieter sizings.** `make sections` screens up to 24 units a section and keeps the best chain of each budget. Screening up to 30 units a section and keeping three chains a budget (a run of the same functions outside the make target) finds a 60-unit sizing that keeps both rules at 49.1 and 65.2 nV/rtHz at tt and ff_hot in the model, with -2.81 to -2.01 dB at ff_hot, at 12.76 mW. It puts 3, 2 and 3 units on section 1's summing node. At 70 units the model reaches 37.0 and 49.3 nV/rtHz at 14.55 mW, with section 3's node a at 1.76 times the output. Neither was put on transistors here. Both trade power for noise, and neither reaches 40 nV/rtHz at ff_hot within 10 mW.

## Trim range

**The range did not reach fast and cold.** With the units on 30 + code weights and the table at codes 8, 11 and 3, the trim search at ff_hot's transistors and passives at -40 C ended at code 0, with a band-mean group delay of 22.19 ns at 1.98 V and 23.30 ns at 1.62 V (bench trim_reach, schematic chain). At a fixed code the chain's delay rises with temperature and falls with supply, and the signed-off corners pair fast transistors only with 85 C, so no row saw it. The same search needed code 22 with ss_cold's transistors and passives at 85 C and 1.62 V, so the top of the range was in use too. Fast and cold wanted about 26.5 weights, below the 30 of code 0.

**A smaller slice 0.** Slice 0 of kd_ota now holds 24 weights (24 tail and input fingers a side and 24 strips), so code 0 to 31 spans 24 to 55 weights, 0.63 to 1.45 times the 38 that tt needs. kd_cmfb's quarter-scale replica of slice 0 drops to 6 fingers (the half finger MRT0b that made 7.5 is gone), and its copies on vcmfb and its surplus and error-amplifier tails on tl0 follow. Typical moves from code 8 to code 14 at the same 38 weights and the same current: bench ota at tt gives 121.4 uS and 99.8 uA at code 14, as it gave at code 8 before. Slice 0's six fewer fingers take 1.9 fF off each input and 0.7 fF off each output at code 14, so the chain runs about 1 % faster than before at the same weights. The search now lands between code 2 (ff_hot's transistors and passives, -40 C, 1.98 V) and code 28 (ss_cold's, 85 C, 1.62 V) at every crossing of 1.62 and 1.98 V with -40 and 85 C, for tt and for ss_cold's and ff_hot's transistors and passives (`make trim-reach`, schematic chain; the table is in Corner crossings, section Trim at the ends of supply and temperature). The trim table is now 14, 16 and 9 at tt, ss_cold and ff_hot (`make trim`).

**Code 0 slowed section 3's node a.** With 24 weights at code 0, the kick left 0.99 mV at ss_cold and 0.79 mV at tt on section 3's node a (bench kick, limit 1 mV), where the worst node had read 0.45 and 0.31 mV with 30 weights. That node has one writer unit, and at code 0 its CM loop crosses over at 0.86 MHz at ss_cold (bench cmfb), so 0.5 us after the kick its exponential tail still reads most of a millivolt. kd_cmfb's error amplifier tails went from W=0.6 to W=0.75 a weight, so at code 0 the amplifier runs the current that it ran at code 0 before. The kick then leaves 0.50 mV at ss_cold and 0.39 mV at tt, and the worst CMFB margin at ff_hot falls from 84.5 to 79.4 deg (benches kick and cmfb, codes 0 and 31).

**The sections were not sized again.** The unit file now holds the new kd_ota's bench ota rows, and the synthesis sizes at code 14. On that file `make sections` ranks another 55-unit set first (node 1a at 0.671 of MIM, 60.6 nV/rtHz at tt in the model, where the earlier file gave the committed set 58.3), which was not put on transistors. The committed sections were sized on the unit's earlier file at the same 121.4 uS (then code 8), and with the present file their nodes a and b hold 0.715 to 0.887 of their capacitance in MIM.

**The fed sizing moved with the host's BLAS.** Three tests of the synthesis's fed sizing on the estimated unit failed on a host with AVX-512 and passed with OpenBLAS held to its Haswell kernels, on the same commit. The fit differs in the twelfth digit between the two, and the fed sizing then finds no combination on one and a sizing on the other. We did not trace which comparison flips. The Makefile now exports OPENBLAS_CORETYPE=Haswell, so every host runs the same kernels.
