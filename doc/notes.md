# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures name the bench, corner and netlist (schematic unless said otherwise).

## kd_ota

**Gm per mA is 40 % of the plan.** The plan counted about 3 mS per mA at -45 dBc, but a degenerated pair at 110 uA cannot hold -45 dBc at 340 mVppd above about 140 uS (bench ota, tt: 144 uS at -45.0 dBc, 137 uS at -46.2 dBc). We kept the linearity and took the lower Gm. Noise and power follow from it (see the chain below).

**Input capacitance made the low-Q sections impossible.** The first cut used W=2 L=1 input devices a weight, which gave 250 fF a side (bench ota, tt). Section 2 (47 MHz, Q 0.52) needs a node b of less than that, so the synthesis found no sizing. The inputs are now W=0.5 L=1 a weight (110 fF), with the degeneration cut from 165 to 110 kohm a weight to win back Gm: 117 uS at -47.9 dBc (bench ota, tt).

**Output conductance is 5 to 8 % of Gm a side, not 1 %.** Most of it is the drain resistance of the lvt input devices (3.3 % at L=1), the rest the loads. A self-cascode and longer inputs were tried (3.6 % and 3.3 %, the latter with 634 fF of input). A real cascode needs a gate bias that tracks the input, which no pin gives. Open.

**Bench mistakes.** The first HD3 drive put vid/2 on each side and read a false -31 dBc. A pure-integrator CM loop in the bench left vcmfb with no DC path. Both were fixed in the bench.

## kd_cmfb

A Miller capacitor straight from vsense gave -30 to 60 degrees of margin, so the capacitor is now driven from an lvt follower of vsense. An earlier NMOS-input amplifier behind PMOS followers ran its output device into triode at ff_hot and was replaced by a PMOS pair reading vsense and vref.

## kd_bias and the followers

**False operating point.** With the kit's pw2dn diode on the replica node, `op` reported vcm_core at 1.95 V, above vdd, with no warning. The p-well junctions are now labelled capacitors valued from that model at ss_cold, and every bench's operating point was compared with the settled transient.

**Input follower gain.** nfet_01v8_lvt at L=0.15 gave 0.93 at tt and 0.90 at ff_hot because of gds. L=0.25 gives 0.98 (bench sf_in, every corner).

**Followers starved at ss_cold.** The constant-gm current falls to 0.64 of typical at ss_cold, which left sf_out at 0.941. The follower biases now come from a separate Vgs/R loop, which oscillated at 6 MHz during start-up until it got a 1.8 pF dominant-pole MIM.

**Core offset.** The first core mirror (80/5) gave 0.50 mV by hand from the kit's Pelgrom figures. The larger core gives 0.29 mV in 40 mismatch samples at ss_cold.

## Synthesis and sections

**Two definitions of output conductance.** Bench ota prints the per-side conductance, while the synthesis takes the differential one, which is half of it. The first section sizing used the per-side figure as differential, doubled the losses and overshot the gain by 5 to 8 dB (bench ac, tt, code 14). unit.toml now holds half the bench figure.

**The plan's swing and gain limits leave no sizing with this unit.** With the measured input capacitance and losses, node b of sections 1 and 3 already carries more capacitance than it wants, and no unit set holds the gain within 0.5 dB of 0 dB and every input within 1.7 times the output. The first cut (FIRST_CUT in kohdelay.synth) searches a 3 dB window and a swing of 4, and leaves node b at the least MIM device where the parasitics already exceed the wanted value. That is why gain, ripple and HD3 miss.

**The synthesis model and the chain disagree on gain.** The model predicts 0.4 dB at 25 MHz for the chosen sizing, and the chain gives 2.1 dB there (bench ac, tt, code 19). The model also puts the noise at 73 nV/rtHz against 62 from bench noise at tt. The node losses and unit capacitances in the model need calibrating against a single section before the next sizing.

## Chain

**Large-signal collapse at ss_cold.** The hd3 drive is set from the small-signal gain at 20 MHz, but at ss_cold the chain delivers 48 mVppd where 200 mVppd was expected (bench hd3, ss_cold). The kd_ota tails have only 0.18 V of Vsd there (bench ota, ss_cold), so the first suspect is tail headroom at the input peaks. The hd3 post now rejects a swing more than 10 % away from 200 mVppd, so this corner gives no HD3 figure instead of a flattering one. Open.

**Burst delay against group delay.** The tone-burst delay is 26.16 ns at ss_cold and 23.85 ns at ff_hot (bench function), while the group delay at 25 MHz stays within 24.5 to 25.6 ns (bench ac). Both are inside the row, but the 1 ns gap at ss_cold is not explained yet and may come from the same large-signal problem.
