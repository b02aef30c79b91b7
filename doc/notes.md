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

## Behavioural model

**The first cubic term had the wrong sign.** Bench model takes each unit's cubic term from two periods of its output current at 20 MHz. The first cut turned the third harmonic back by the phase of the drive as well as by the unit's own lag, which flips its sign, so every unit came out expanding (k3 of +0.72 /V2 at tt). The phase is now taken from the current against the drive alone, and pytest checks the term on made-up currents with a known k3 and lag. The units compress (k3 of -0.71, -1.58 and -0.38 /V2 at tt, ss_cold and ff_hot).

**The model's noise reads high.** With every unit's noise factor from its own block run, the Verilog-A chain gives 71.9, 60.3 and 92.3 nV/rtHz at tt, ss_cold and ff_hot against 64.4, 53.3 and 83.9 from bench noise (bench model, extracted section 1, codes 12, 17 and 7). The cause is not found yet. No row judges the model's noise, and the noise figures of this IP come from bench noise.

**The model's HD3 misses the ff_hot corner.** At 200 mVppd the model gives -34.8, -28.9 and -38.1 dBc against -35.2, -30.8 and -31.4 dBc from bench hd3 (make model-spectra). Its only nonlinearity is each unit's memoryless cubic, so at ff_hot most of the transistor chain's distortion comes from parts that the model holds linear (followers, output conductance, CMFB). The long spectra are trusted at tt and as trends only.

