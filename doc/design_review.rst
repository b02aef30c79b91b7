Design review of the plan
=========================

The plan was read by reviewers who had no part in writing it, working from the
specification and the plan alone. They worked cases by hand; none simulated a
circuit. Each finding below names the case that failed, how serious it is, what
changed in the plan, and the run or test that covers it now. The last column says
plainly where that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Noise, power and HD3 did not close together. The summing stage was left
       out of the noise sum, and the unit was credited with a lower noise factor
       and more Gm per mA than a degenerated PMOS pair at -45 dBc gives. The
       sections came out at 46 to 52 nV/rtHz on 3.6 mA.
     - serious
     - Node b scaled by about 2, degenerated NMOS loads, shared pairs as a
       fallback, and the sections sized only after kd_ota block runs calibrate
       the synthesis.
     - Bench ota at tt and ff_hot (Gm per mA, noise factor, output conductance,
       HD3); rows input_noise, hd3 and power.
   * - R2
     - Node losses at 3 % of the loop Gm cost about 2 dB of gain, more with plain
       loads, and the loss is a fixed conductance while Gm follows the code, so
       the gain moved by nearly 1 dB across the trim range.
     - serious
     - Losses held near 1 % of the smallest loop Gm with sense resistors of at
       least 200 kohm and degenerated long-channel loads, and the losses go into
       the synthesis.
     - Bench section (in-band gain of each section at codes 0 and 31); rows
       insertion_gain and gain_ripple.
   * - R3
     - A bulk NMOS input follower has its body at ground, so body effect drops
       its gain to 0.80 to 0.85 and the chain below -1.5 dB at a corner.
     - serious
     - Input followers in isolated p-wells with body on source, vcm at 1.05 V,
       and the section gains set by unit ratios.
     - Bench sf_in at every corner; row insertion_gain.
   * - R4
     - At 20 MHz a 25 ns delay is exactly -180 degrees of phase. A sweep that
       starts in the band reads +178 degrees at some corners, which gives a
       phase delay of -24.8 ns and a spike in the group delay.
     - serious
     - The ac sweep starts at 0.5 MHz in 0.5 MHz steps and is unwrapped from the
       low end. Only band points are judged.
     - pytest: analytic delays of 24.8 and 25.2 ns on that grid, a flipped sign
       and a grid that starts in the band.
   * - R5
     - The delay sigma budget counted only the units, but kd_bias feeds every
       unit, so its core offset moves every Gm together (0.23 ns alone).
     - serious
     - 0.17 ns budgeted for the units and 0.12 ns for the bias, with large core
       and mirror devices.
     - Rows mismatch_yield and mismatch_sigma, and make bias-mismatch (the kit's
       mismatch_factor silenced in every block but kd_bias). On 100 ss_cold
       samples at code 17 with the extracted section 1, kd_bias alone gives a
       delay sigma of 0.124 ns, just over the 0.12 ns budgeted for it, and every
       sample stays within the window (24.74 to 25.42 ns band mean).
   * - R6
     - A stale trim table failed nothing, so after a resize every figure would
       come from a code the search did not pick.
     - serious
     - The project's own row trim_table holds table_error_lsb at 0 at every
       corner, with ties broken to the lower code.
     - Row trim_table with a planted fault that moves one code; pytest on a
       missing and a short table.
   * - R7
     - The model held only Gm, output conductance, noise and a cubic term, but
       the follower and node poles carry 5 to 10 % of the delay.
     - serious
     - Block runs also give input and output capacitance and the followers'
       gain, output conductance and load.
     - Row model_agreement (1.11, 1.24 and 1.04 % at tt, ss_cold and ff_hot,
       bench model with section 1 extracted), with the planted fault
       model_without_unit_capacitance, which takes the model's delay at 25 MHz
       from 24.4 to 9.4 ns at tt. pytest checks one ideal model section
       against the allpass that it stands for.
   * - R8
     - The CMFB margin moved with the code, and the output nodes, which carry no
       MIM, saw a much higher crossover.
     - serious
     - CMFB amplifiers biased from the tail lines, and CM-only compensation in
       kd_cmfb for the output nodes.
     - Bench cmfb on all nine loops at codes 0 and 31; row cmfb_phase_margin.
   * - R9
     - Tail headroom at ss_cold was taken as 0.4 V, but pfet_01v8_lvt has a
       threshold near 0.69 V there, which leaves 0.21 to 0.29 V.
     - minor
     - Input devices in their own n-wells on their sources, and a vcm_core
       window of 0.30 to 0.54 V at ss_cold with a target of 0.45 V.
     - Operating point at ss_cold (bench ota). The crossings are not run yet.
   * - R10
     - With the kit's edge term and tempco the spread is 0.77 to 1.33, so ff_hot
       landed near code 3 of 31.
     - minor
     - Base weight 30 with typical near code 14.
     - Row trim_range at every corner.
   * - R11
     - The crossings replaced fast and hot at low supply with fast and cold.
     - minor
     - Crossings are ss at 85 C, ff at 85 C and 1.62 V, and passives against
       transistors both ways.
     - make crossings, with results in doc/crossings.md. The trim range does not
       cover ss with low passives and stands in the pending list.
   * - S1
     - No run puts the extracted section into the cascade. If layout adds 10 %
       to the capacitance of nodes a and b, section 1 falls from 69.7 to
       63.4 MHz and its delay at 30 MHz grows by about 1 ns (4.2 % of 25 ns).
       DRC, LVS and the section's own bench still pass, and the trim table is
       searched on the schematic chain alone.
     - serious
     - The extracted section is to replace its schematic in every kohdelay row,
       with trim codes searched on that netlist.
     - Every kohdelay row runs the extracted section 1 (its parallel fingers
       merged, make extract), and the trim table comes from that netlist. The
       case held: the drawn wiring is about ten times the estimate, the
       section's own delay at 25 MHz is 4.71 ns (tt, code 12) against 2.80 ns on the
       schematic (row section_delay, pending), and the codes moved from 7, 13
       and 3 to 12, 17 and 7. The chain's delay rows are met on that netlist.

Review of the first transistor cut
----------------------------------

The first cut of the whole chain was read as a designer would at a review, with one short
run on an unmodified copy where a claim needed a simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The common-mode loops oscillated and the old cmfb bench could not see it,
       because it measured the outer loop with the inner buffered-Miller loop
       closed. Node a of section 1 held a 66 MHz limit cycle at ss_cold.
     - serious
     - kd_cmfb rebuilt so that each node is the dominant pole: a replica makes
       vbl for three quarters of the load current, and the amplifier drives a
       diode at vcmfb for the rest. No Miller capacitor.
     - Bench cmfb (Tian's probe at vcmfb, every crossing judged, nine loops at
       codes 0 and 31, checked against ideal loops in pytest); row kick_settling
       from bench kick at every corner. The planted fault
       cmfb_integrator_cap_on_vcmfb (the 2 pF integrator capacitor labelled onto
       vcmfb) takes the worst margin to -16 deg and the kick ripple to 75 mV (benches
       cmfb and kick, tt, schematic chain), and the cmfb row catches it.
   * - D2
     - Every ss_cold figure of the first cut was taken on an oscillating chain,
       and the note blamed tail headroom.
     - serious
     - Every ss_cold figure taken again on the stable chain; the note corrected.
     - Row kick_settling at ss_cold; bench hd3 now gives a figure at every corner.
   * - D3
     - Noise was 62.4 nV/rtHz at tt and 88.4 at ff_hot, with kd_ota at 1.08 mS/mA
       and F = 3.09.
     - serious
     - kd_ota redesigned (F = 2.18, 1.17 mS/mA at -45 dBc) and the sections
       sized on a synthesis calibrated in situ. The row stays out of reach with
       this unit after three sizings (83.1 nV/rtHz at ff_hot).
     - make noise-breakdown; rows input_noise and power; doc/notes.md.
   * - D4
     - HD3 was -31 dBc because unit inputs saw up to 3.1 times the output swing.
     - serious
     - Sections sized for at most 1.35 times the output swing on every unit input.
       HD3 is -38.8 dBc at tt but -33.0 dBc at ss_cold, where the constant-gm bias
       starves the units.
     - make fit prints each node's swing; row hd3.
   * - D5
     - Node b of sections 1 and 3 was set by gate capacitance.
     - serious
     - None yet. Each Gq unit brings more capacitance than node b may hold, so
       two thirds MIM needs a unit with about three times less input
       capacitance or shared pairs.
     - make fit prints each node's MIM share; rows gain_ripple and the extracted
       chain in the pending list.
   * - D6
     - The start-up bench loaded kd_bias with 35 units where the chain had 39,
       and the follower-bias loop had no stability figure.
     - minor
     - The start-up bench now ramps the whole chain, and the loop is broken at
       the gate that every path crosses.
     - Rows bias_startup and bias_loop_margin at every corner.


Review of the stable chain with section 1 drawn
-----------------------------------------------

The stable chain was read again with the calibrated synthesis model, three short runs of
bench ota and one run of ``bash .ci/run`` on a fresh clone. The third cut that it asked for
is now in the chain on the schematic: the low-capacitance unit, the V/R bias and summing-node
sections sized under the MIM rule. The capacitively fed form was built in the synthesis and
compared, but it is not used. The drawn section waits for a new drawing script.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D7
     - Sections 1 and 2 were set by unit capacitance (MIM shares of 0.067 and
       0.035 on nodes a and b), because kd_ota carried 1.5 ns of input plus
       output capacitance per Gm, and the drawn section 1 ran 68 % slow.
     - serious
     - The third-cut kd_ota carries 0.62 to 0.63 ns of input plus output
       capacitance per Gm (short dense inputs, one device and one resistor a
       slice). The synthesis screen now drops any unit set under two thirds MIM
       on node a or b before it keeps the quietest sets, and the sections in the
       chain hold 0.71 to 0.88 of every node a and b in MIM.
     - ``make fit`` prints every node's share; doc/notes.md (Third cut in the
       chain); row section_delay of kd_allpass1 (pending until it is drawn).
   * - D8
     - The summing nodes carried 57 % of the noise, and the capacitively fed
       form was expected to reach about 36 nV/rtHz at ff_hot in 37 units.
     - serious
     - The fed form is in kohdelay.synth beside the summing-node form. Its
       estimate left out the next section's floating MIM, which also sits on
       node b, so K falls near 0.5 in every section and the chain needs a gain
       stage of about 7. Under the MIM rule only the summing-node form has a
       sizing, and it is in the chain: 57.9 and 78.2 nV/rtHz at tt and
       ff_hot, against 65.2 and 84.8 before.
     - The form comparison in doc/notes.md; row input_noise (pending);
       pytest of the fed form against its analytic transfer function.
   * - D9
     - The output conductance rested on one cross-coupled finger of slice 0,
       so it moved with the code and the gain fell to -3.5 dB at ff_hot.
     - serious
     - The third-cut unit cancels with a pair whose tail follows the load
       current, at -3.4 to +2.7 % a side over codes 0 to 31 and the three
       corners. In the chain the gain at ff_hot rose from -3.80 to -3.29 dB
       at worst, and the spread from tt to ff_hot is still about 2.3 dB.
     - Bench ota (gout_pct at codes 0 and 31 and the table code); row
       insertion_gain (pending at ff_hot).
   * - D10
     - The constant-gm bias let the units' I R fall at ss_cold, which took the
       unit from -44.6 to -38.5 dBc under kd_bias.
     - serious
     - kd_bias sets the tail line by a V/R loop: an amplifier holds vcm across
       a resistor of the units' own res_high_po strips, so every unit's tail
       current times its degeneration is a ratio of strips times 1.05 V. With
       the third-cut unit, HD3 is -47.9, -47.2 and -46.2 dBc.
     - Bench ota under kd_bias at the table code; row hd3 at every corner;
       rows bias_startup and bias_loop_margin.
   * - D11
     - CI failed on a fresh machine because two imported packages were not
       installed.
     - serious
     - requirements.txt names every package that the project imports, and
       .ci/run installs it into a fresh virtual environment under build/ on
       every run.
     - ``bash .ci/run`` on a fresh clone with an empty HOME.
   * - D12
     - The layout was a netlist-driven generator that drew kd_ota as a 340 um
       column.
     - moderate
     - None yet. The present script cannot draw the third-cut unit, so
       kd_allpass1 lost its layout key in the chain and the chain runs on the
       schematic until the section is redrawn by a short script.
     - kd_allpass1's DRC, LVS and section_delay rows (pending).
   * - D13
     - The kick bench kicked all nodes at once at the table code with the
       input at DC.
     - moderate
     - Bench kick runs codes 0 and 31 with a 200 mVppd, 20 MHz tone at the
       input, and ``make kick-nodes`` kicks one node at a time. The new bench
       found a differential oscillation of the second-cut sections at code 31
       under the tone, which the V/R bias and the third cut no longer show.
     - Row kick_settling at every corner; pytest of the kick measurement on a
       ringing and a settling case.
   * - D14
     - CI took 3947 s, with two faults aimed at the longest benches.
     - moderate
     - The model faults fail the model's band delay from the block runs and
       the Verilog-A chain alone (bench model_delay), the stale code fails a
       check of the table code and its two neighbours (bench trim_table), and
       the CMFB fault fails the margin of one kd_cmfb loop (bench cmfb_loop).
       The kick and cmfb benches run their two codes side by side, and pytest
       runs beside the sign-off runs.
     - The time that ``bash .ci/run`` prints for ``make check``.
   * - D15
     - ff_hot's transistors and passives at -40 C: the trim search ended at
       code 0, with 22.19 ns.
     - serious
     - Slice 0 from 30 to 24 weights.
     - Rows trim_reach_fast_cold and trim_reach_slow_hot; ``make trim-reach``.
