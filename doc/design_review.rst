Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through
it by hand from the kit's model parameters, and a second reading added DR-17 to DR-19. A reading of the built
design added DR-20 to DR-24. A reader who had no part in the later changes (the coupled detector, the lifted
cascode gate, the new search sequence, the system bench's step and the drawn blocks) added DR-25 to DR-28, by
reading and hand calculation with two block decks run to confirm cases. DR-29 came from the extracted blocks.
A reader who had no part in the DR-29 changes (the single-plate bank, the redrawn core, M1 at W 4, the 0.1 pF
detector couplers and the 50 ps system bench) added DR-30 to DR-37, by reading, hand calculation and runs on
the extracted blocks, before the neutralisers went to three fingers. The later redraws of the cascode nodes
(DR-32) and of the bank's island bars with its plates turned over and 4.3 um switches (DR-33) have not been
reviewed. A reader who had no part in the search with alternating holds (DR-38) read it by hand, with the
detector and comparator decks and scratch variants of them; the bank's kick on a newly best hold, a code 0
result that the system bench rejected and the tone's offset from 915 MHz were mended as DR-38 states, and
DR-2, DR-3, DR-20 and DR-24 were rewritten for the new search.
Each row gives the failing case, its severity, the fix, and the test or run that covers it. "Exists" says
whether that test or run is in the project now; a row marked "no" is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 20 6

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR-1
     - serious
     - A bench rectifier of 100 k from each terminal to ground is 200 k differential, not 50 k, and makes the
       noise row pass on a lighter load (NF 2.2 dB where the specified load gives 3.5 dB).
     - 25 k and 240 fF from each terminal to ground.
     - tests/test_bench_parts.py: 50 k and 120 fF across the terminals at 915 MHz, and the passive boost with
       ideal tuning equal to the hand value (27.47 dB).
     - yes
   * - DR-2
     - serious
     - take falling on the edge where the next code's rst rises ties vbest to the emptied vdet and lets the
       bank's switching kick reach vbest, which acts as a negative offset.
     - No hold is copied into the other any more (DR-38): each code is sampled into the hold that does not
       carry the best, and a take flips the pointer to it. Outside the first clear the two sample lines are
       never high together and a sample line never rises on the hold that carries the best.
     - Icarus bench (tests/bench), run by pytest and by the logic bench: fails on both sample lines high
       outside the clear or on a sample into the best hold (planted fault sample_into_best). System bench.
     - yes
   * - DR-3
     - serious
     - A negative comparator offset lets every following lower code replace the held best, so the search
       walks down the skirt and ends at code 31.
     - Each code is compared once with the hold that carries the best, and each hold sits on one comparator
       input for the whole search (DR-38). The offset then favours the best and the new code in turn, so a
       worse code is taken at most once in a row and the search ends within one offset of the largest level.
     - Logic bench with a comparator model at +5 and -5 mV offset; tuning_mismatch (4 samples); the model's
       search at +3 and -3 sigma.
     - logic bench and tuning_mismatch yes; model no
   * - DR-4
     - serious
     - A weak-inversion follower moves vdet by about U_T ln I0(A / n U_T), so at 100 mV a terminal the 1 dB
       step at vdet is 4 to 6 mV, within the comparator's offset.
     - Tone sized for 200 mV peak on each terminal at the best code; the offset budget taken from a
       detector run.
     - Detector run of vdet against amplitude at every corner (benches/blocks/detector_transfer.sp).
     - yes (block deck, outside CI)
   * - DR-5
     - serious
     - Trapezoidal integration at a 50 ps step shifts the transient resonance by 0.7 %, almost one code, and
       reads 0.7 to 1.2 dB of tuning loss with an ideal comparator.
     - The system bench pre-warps its tones: at step h a tone at f runs at atan(pi f h) / (pi h), so that every
       resonance keeps its detuning from the tone at any step. The bench runs at 15 ps (DR-37, DR-38).
     - tests/test_system_bench.py (pre-warping on a trapezoidal RLC tank). The system bench at 7.5 ps outside
       signoff, with its own tone (DR-28), against the bench at 15 ps on the extracted blocks: the same final
       code (8 at tt, 6 at ss_hot), 0.00 dB of loss, the leads of the last four codes within 0.13 (tt) and
       0.01 mV (ss_hot), the least lead after the final take within 0.2 and 0.35 mV, the receive gain within
       0.02 dB.
     - yes
   * - DR-6
     - serious
     - Q 80 for the bank and a 12 fF off capacitance cannot both hold, because the switch's on-resistance
       against its junctions is 0.6 to 0.7 ps a terminal.
     - Q 80 or more at every code at ss_hot; the off capacitance (27.5 fF at tt) carried in the fixed budget.
     - Bank run: capacitance and Q at every code (benches/blocks/bank_sweep.sp); noise_figure at ss_hot.
     - yes
   * - DR-7
     - serious
     - Cgd of M1 working into the lagging cascode node puts about 1/52 k of conductance on each gate, which
       costs 1 dB of boost and reaches NF 4.8 dB at ss_hot.
     - Cross-coupled neutralising capacitors built from M1's own overlap structure.
     - Core run: input admittance at 915 MHz (benches/blocks/core_input.sp); gain, boost and noise rows.
     - yes
   * - DR-8
     - serious
     - gm/ID of 24 S/A within 55 fF a gate does not exist in nfet_01v8_lvt at L 0.15.
     - M1 sized from the project's own gm/ID tables (22 S/A at 0.8 uA/um), 2 x 44 uA.
     - scripts/gmid_tables.py; noise_figure at ss_hot.
     - yes
   * - DR-9
     - serious
     - The replica diode at Vds = Vgs against M1 at 0.2 V makes M1 carry 20 to 25 % less than 10 x iref.
     - Replica cascoded from vcas so that it sits at M1's drain voltage.
     - Bias run: M1 current against 11 x iref at every corner (benches/blocks/bias_current.sp): within 4.9 %.
     - yes
   * - DR-10
     - minor
     - An 8 fF MIM unit spreads -19 % to +22 %, and a fixed part under budget puts resonance past code 31 at
       ff_hot with L_A at -6 %.
     - Range computed from the unit's corner values and centred with fixed MIM units.
     - Gain bench prints the best code at every corner; the model bench at L_A -6 % and +6 %.
     - gain bench yes; model no
   * - DR-11
     - minor
     - The loaded output tank detunes by up to 12 % in capacitance at the MIM extremes: 3.5 dB of gain.
     - Budget 3.5 dB; tank centred within 0.5 % at tt against the drain capacitance.
     - gain row at ss_hot and ff_hot; benches/blocks/core_tank.sp.
     - yes
   * - DR-12
     - minor
     - The last code change steps the gate bias through the 1 pF couplers; read within 0.5 us after done the
       receive gain is 0.35 to 0.9 dB high.
     - Receive window 0.3 us after done. The gain reads high for about 0.2 us after done. From 0.3 to 1.8 us
       it moved by 0.04 dB at a 7.5 ps step and rose slowly by 0.1 to 0.2 dB at 15 ps and more (before DR-38);
       the bench's window at 15 ps reads within 0.02 dB of 7.5 ps at tt and ss_hot.
     - System bench with ``--tail`` at tt (7.5 to 50 ps), ss_cold, ss_hot and ff_hot (schematic). The largest
       final code change (31 to 0) has not been run with a tail.
     - yes
   * - DR-13
     - minor
     - Above about 0.8 V peak differential the islands of off bits go below -Vth and the off switches conduct.
     - Islands of off bits pulled to vdd through a high-value device.
     - Bank run against swing (benches/blocks/bank_swing.sp): flat capacitance and Q to 0.8 V at tt.
     - yes
   * - DR-14
     - minor
     - A model without the detector's transfer and the comparator's offset ends on the best code at any
       offset, so tuning_model cannot fail through them.
     - The model's search carries both, with the offset at +3 and -3 sigma.
     - tuning_model row.
     - no
   * - DR-15
     - minor
     - A ladder drawn at 500 k is about 436 k at res low and 70 C.
     - Drawn at 590 k (589.9 k at tt, 532.7 k at ff_hot).
     - benches/blocks/ladder_convergence.sp prints the DC resistance at each corner.
     - yes
   * - DR-16
     - serious
     - Neutralising capacitors above Cgd of M1 turn the feedback between the two high-Q tanks positive, and
       at R_A 10 ohm the core can ring.
     - Capacitors from the same overlap structure as Cgd, sized to 0.85 to 0.97 of it.
     - stability row at every corner.
     - yes
   * - DR-17
     - serious
     - Each kit resistor lumps its substrate capacitance at its ends, so a coarse ladder never loads a gate with
       less than one segment and hides part of the ladder's loss at 915 MHz.
     - 32 segments a side; doubling the count changes the 915 MHz conductance by 0.7 % at tt and 0.9 % at
       ss_hot. The ladders measure 98 k a side at the gate (196 k differential), not the 48 k feared.
     - benches/blocks/ladder_convergence.sp. On the extracted core (capacitance only) the gate end of each
       drawn ladder, driven differentially with every other net at AC ground, reads 12.82 uS at tt
       against 10.20 uS for the 32 kit segments (12.83 against 10.62 uS at ss_hot). The extracted capacitors
       from the ladders' inner nodes to vss (26.7 fF a side, 0.43 fF a joint) make the difference: without them
       the drawn ladder read 9.64 uS at tt on the drawing before the DR-29 redraw (12.71 uS with them), and without
       the 17.2 fF between inner nodes 12.72 uS. The kit's
       model already lumps the poly of both contact heads at the segment ends, so part of the joint
       capacitance may be counted twice; it has not been separated.
     - schematic yes; extracted 25 % above (pending)
   * - DR-18
     - serious
     - Capacitance-only extraction leaves out the antenna trunk's series resistance; 2.5 ohm a side is
       enough to miss the noise row.
     - Trunk budget of 1 ohm a side, carried as series resistors in the top level. The layout script counts
       the wire and via resistance of the antenna, gate and bank nets of the drawn blocks from the kit's sheet
       and cut values (high end): 0.03 ohm on each core antenna net, 0.40 and 0.78 ohm effective on the bank's
       antenna nets, 111 to 115 ohm on the worst gate path.
     - Noise row on the schematic with the budget; tests/test_layout.py holds the counted values within the
       budget. No run simulates the extracted resistance.
     - schematic and count yes; extracted run no
   * - DR-19
     - serious
     - The search logic's 50 MHz clock kept running in receive mode, about 29 uW that the power bench did
       not count.
     - The logic's clock goes through a kit clock gate, closed from done until the next reset; the power
       bench runs the 50 MHz clock into that gate.
     - power bench (the clock gate at transistor level); the routed logic's leakage to be added from the flow.
     - gate yes; leakage no
   * - DR-20
     - serious
     - swap rose on the clock edge that ended the first compare, while the tail and the pair's drains were
       still emptying, so only 0.57 of the vdet to vbest gap reached the second compare (tt). A negative offset
       then acts as a take threshold of about twice its size.
     - The swap and its crossbar are gone (DR-38): each hold sits on one comparator input for the whole
       search, and a code is compared once, one full cycle after its sample line fell.
     - Logic bench asserts that every compare comes a full cycle after the last sample line fell (planted
       fault compare_in_sample). comparator_decision with two floating 0.75 pF holds 100 mV apart keeps
       1.0001 (ss_cold) and 0.9999 (ff_hot) of the gap over 24 compares, each hold moving under 1.1 uV a
       compare (schematic).
     - yes
   * - DR-21
     - serious
     - The valley followers' gates sat on the antenna terminals, whose DC level only the rectifier's 25 k
       returns set; a harvester holding them 0.1 V higher lifts every valley by 0.1 V, and at ss_cold the
       capture switch and the comparator stop working near 0.6 V.
     - The followers see the antenna through 1 pF MIMs, and their gates are returned to vss only in the first
       clear (both sample lines high) through a stacked pair of weak NMOS, so their DC level no longer depends
       on the antenna's.
     - detector_transfer deck at ss_cold and ff_hot with the rectifier's returns at -0.1, 0 and +0.1 V: equal
       levels to 0.1 mV; detector_droop deck: gate drift under 1 mV over a search (schematic). The system
       bench has not been run with the returns moved.
     - yes (block decks, outside CI)
   * - DR-22
     - serious
     - The noise row had 0.07 dB of margin at ss_hot on the schematic, and the drawn core adds gate
       capacitance, uncancelled gate-drain capacitance and trunk resistance.
     - vcas lifted from the replica by the reference current, so M1's Vds follows the thresholds (253 to
       303 mV); cascode sources inside M1's drains; couplers as cap_mim_m3_2 with the met4 plate on the gate;
       M1 units W 4; neutralisers set again from the extracted core (three fingers of 1.28 um, 0.92 to 0.97 of
       Cgd with the drawn wiring); vcas branch removed. Cascode nodes on 0.14 um met2 buses across the input
       row with a ground shield between, swapping tracks in the middle of the row: 12.5 and 11.6 fF to vss a
       node (15.0 before), 0.3 fF to vcas, 2.5 fF to the outputs (extracted core).
     - noise_contributions deck at ss_hot with 10 fF from each gate to vss and 1 fF from each gate to its own
       drain: 4.248 dB (schematic, before the neutraliser went to W 4.8). The noise bench on the extracted
       blocks reads 4.556 dB at ss_hot (4.620 with the cascode nodes in the channel); a what-if without any
       wiring capacitor on the two cascode nodes reads 4.445 dB, so the cascode node as now drawn costs
       0.11 dB.
     - schematic yes; extracted missed at ss_hot (pending)
   * - DR-23
     - minor
     - The bench tone was locked to the 50 MHz clock, so every code sampled the 1 mV ripple at twice the
       carrier at the same phase.
     - A 5.3 k poly resistor in series with each capture switch: R x C_hold 3.5 to 10 ns over corners and
       levels. The tone is chosen for the step (DR-28): at the bench's 15 ps step 914.815 MHz, so that each code
       samples that ripple 0.42 of its period after the one before.
     - capture_switch deck at every corner (schematic); system bench; tests/test_system_bench.py checks the
       slip at every step used.
     - yes
   * - DR-24
     - minor (plan budget)
     - The offset budget of 1.5 mV sigma costs about 1 pF of gate; what the search needs is a bound on its
       loss.
     - Loss budget: 3 sigma / (k x slope) of 0.6 dB or less at every corner, with k = 1 since the swap is gone
       (DR-38). The latch makes most of the offset at ff_hot, where the holds sit at 0.14 V; its NMOS are
       nfet_01v8 (0.27 of a vth step reaches the input there, 0.40 with lvt) and the output inverters are skewed
       low, decision 3.67 ns at ss_cold. Closing it needs a clocked preamplifier ahead of the latch, or a
       detector level that rises at ff_hot.
     - detector_transfer (slope per dB: 13.26, 15.52, 12.51, 8.34 mV/dB), comparator_offset at each corner's
       level over 80 seeds (4.56, 3.11, 3.74, 9.21 mV), with ``--mismatch-only`` for one device group,
       comparator_decision (time at ss_cold); tuning_model at +3 and -3 sigma (not built). Schematic.
     - runs yes; budget missed: 1.03 (tt), 0.60 (ss_cold), 0.90 (ss_hot) and 3.31 dB (ff_hot)
   * - DR-25
     - serious
     - The detector's 1 pF couplers have capm on the follower gate, so their met3 bottom plates sit on the
       antenna. The kit model gives that plate no capacitance and the detector stays a schematic, so no run
       carries it. The core's coupler of the same size extracts 11.5 fF a side, so the detector loads the
       resonator with about 8.8 fF differential against the plan's 3 fF (detector_load deck at tt with
       11.5 fF added from each antenna terminal to ground: 8.74 fF on, 8.10 fF off).
     - Couplers of 0.1 pF, their plates carried as estimated wire loads (2.1 fF a side). The gates' reset pairs
       are released 43 to 132 ns into the first clear with a slow edge, so both holds take code 0's level after
       the release step; no dummy, since with the stacked pair a dummy on clear_b left 9 to 20 mV at ff_hot and
       would add 1.8 fF of channel on each gate. The detector decks run at reltol 1e-5.
     - detector_load at every corner: 3.68 to 4.23 fF on, 3.31 to 3.57 fF off, 0.32 to 0.73 fF change;
       detector_droop: gate drift -0.57 (ss_cold) and -0.28 mV (ff_hot) over a 4.2 us search, code 0 sampled
       again into hold_b 0.14 and 0.54 mV stronger than the clear's hold_a; detector_transfer at every corner,
       slope 8.34 to 15.52 mV/dB (schematic). The gain deck's resonance sweep is not run.
     - yes; load budget missed (3.7 to 4.2 fF against 3 fF)
   * - DR-26
     - serious
     - The cascode lift runs the reference current through about 97 k of poly above the replica's gate. At
       ss_cold the reference pin sits at 1027 mV, 73 mV below vdd (bias_mirror deck with v(iref) printed,
       schematic). The bench's ideal source works there; a real current source from vdd does not (a
       weak-inversion PMOS already loses 4.5 % at 73 mV).
     - Open. The pin cannot sit below vcas inside lna_bias, so every millivolt of headroom is taken from M1's
       Vds: a lift of L 63 gives 161 mV at ss_cold for 0.031 dB of noise figure at ss_hot, L 55 gives 195 mV
       for 0.056 dB (schematic). A decision is needed between the pin's compliance and the noise row, or a
       cascode with less Vgs in lna_core.
     - bias_mirror prints reference_headroom_mv (vdd - v(iref)); 150 mV or more at every corner and crossing
       as the target.
     - deck yes; fix no
   * - DR-27
     - serious
     - The resonator's window was taken at nominal L_A. With L_A +6 % (131.4 nH) 915 MHz needs 230.2 fF, so
       for two spare codes code 0 may carry about 225 fF at ss_hot, not 237 fF. The schematic (195.2 fF) then
       leaves 30 fF for drawing, and the extracted devices alone (212.7 fF) leave 12 fF for all wiring.
     - The resonator budget is stated at the ss corners with L_A +6 %: code 0 at about 223 fF or less, two spare
       codes there. Every DR-29 lever was weighed against it. With the single-plate bank, the redrawn core, M1
       at W 4 and the 0.1 pF detector couplers, 915 MHz with L_A +6 % falls at code 1.20 (ss_cold) and 1.23
       (ss_hot), code 0 carrying 226.4 and 226.3 fF; L_A -6 % falls at code 9.5 at the ss corners and 15.9 at
       ff_hot (DR-31's resonator deck, extracted). The gain deck's resonance sweep reads code 0 at 218.9 fF at
       tt and 223.0 fF at ss_hot (1 MHz grid).
     - Gain bench best code at every corner (extracted); the model bench's best code at L_A -6 % and +6 %.
     - gain bench yes; window missed by 0.8 of a code at the ss corners (DR-31); model no
   * - DR-28
     - minor
     - The pre-warped tone lands near the clock grid at some steps of the recorded runs: the ripple at twice
       the carrier slips 0.073 of its period a code at 7.5 ps and 0.081 at 30 ps, so the reference run and
       the 30 ps corner runs do not show DR-23's sampling error. At 40 ps 914.96 MHz slips 0.384 against
       0.400 for 915 MHz.
     - The bench chooses the tone for each step, the one nearest 915 MHz (within 2 MHz) whose pre-warped slip
       over a code's 120 ns lies between 0.33 and 0.42 or 0.58 and 0.67: 915.06 MHz at 7.5 ps, 914.815 MHz at
       15 ps, 915.45 MHz at 25 ps, 916.145 MHz at 30 ps, 915.955 MHz at 50 ps.
     - tests/test_system_bench.py: the slip's known answer, the slip at every step that the bench and
       ``make system-steps`` use, and a span with no such tone, which fails.
     - yes
   * - DR-29
     - serious
     - With lna_core, lna_bias and tune_bank drawn and extracted (capacitance only) the resonator carries
       275.6 fF at code 0 at tt and 284.7 fF at ss_hot, against 191.8 and 195.2 fF on the schematic and
       244 fF for 915 MHz, so every corner picks code 0. The drawing adds 90 fF at ss_hot: 49 fF of bank
       wiring, 20 fF of core wiring, 15 fF of junctions as drawn and about 8 fF that the extraction counts
       twice. What-ifs on the extracted netlist show that a bank carrying only its unit plates and a core with
       halved gate straps still leave code 1 at ss_hot and ss_cold. Two drawn attempts, a compact bank wiring
       and paired cascode nodes with narrower gate straps, took 8.5 and 1.3 fF off at ss_hot (not merged).
     - The fixed capacitance across the antenna is cut in the plan. The bank has one MIM a side for each bit
       ((W + 0.15)(L + 0.15) = 4 x 2^k um2, binary at the kit's nominal), one mirrored column a bit, top plates
       on the antenna and switches of 4.3 um a LSB after DR-33, 41.0 x 38.8 um: 44.4 fF at code 0 at ss_hot
       (88.3 before) with Q 91.3 at code 31 (bank_sweep, extracted). The core is redrawn (neutralisers in fingers at the least diffusion, couplers
       as cap_mim_m3_2 with the met4 plate on the gate, narrow straps 8 um apart): 57.8 fF across the antenna
       at tt (69.2 before; core_admittance, extracted). M1's units are W 4 instead of W 5 at the same current
       (7.4 fF less on the schematic, noise figure at ss_hot 4.452 against 4.453 dB). The detector's couplers
       are 0.1 pF (DR-25). The output tank MIM is W 18.28, centred at tt with the extracted drain wiring.
       Resonator at code 0: 218.9 fF at tt and 223.0 fF at ss_hot (275.6 and 284.7 before); best codes 8, 6,
       6 and 12 at tt, ss_cold, ss_hot and ff_hot. Single plates make the bank's step from code 15 to 16
       0.99 LSB at ss and 1.90 LSB at ff_hot (1.4 and 1.5 with unit arrays, schematic bank_sweep).
     - gain, noise, stability and system benches on the extracted blocks at every corner.
     - yes; noise row missed at ss_hot (pending)
   * - DR-30
     - serious
     - With L_A at +6 % (131.44 nH) the resonator's best code at ss_cold is 1 (26.27 dB), at the bottom
       of the range, and the search on main ends on code 16: tuning loss 13.67 dB, receive gain after the
       search 12.49 dB (system bench at 50 ps, ss_cold, extracted, antenna inductor changed in a scratch copy).
       The levels saved from the same run show the cause. After code 2 is taken, vbest rises by 1 to 5 mV at
       every code that is not taken, 53 mV from code 3 to code 15 (0.4719 to 0.5252 V). Code 16's first
       sample then reads 21 mV stronger than code 15 (vdet 0.5251 against 0.5465 V) and 16 mV stronger than
       code 17 (0.5409 V), although its gain is 0.80 dB below code 15's. We take that to be the bank's kick at
       the change of all five bits (the code_kick deck records 9.4 mV there). So code 16 is taken with a
       0.12 mV margin. At ss_hot the same run ends on code 2 with 0.10 dB. The same case with the review3 detector and comparator
       (0.1 pF couplers, early gate release, regular-vt latch) ends on code 1 with 0.00 dB, but only just.
       vbest creeps by 47.6 mV from code 3 to code 15 (0.4993 to 0.5469 V), and code 16's first sample misses
       it by 3.41 mV. That is about one sigma of the comparator's offset at ss_cold (2.90 mV), in a run with no
       mismatch. At nominal L_A the best code at ss_cold is 5 (gain bench,
       extracted), so the locked rows do not see this.
     - The alternating holds (DR-38) leave the held best untouched until it is replaced, and the bank settles
       for a cycle before each sample, so a hold released 80 ns after a change of all five bits reads +0.26 to
       +1.42 mV off its settled level, on the weak side (code_kick, schematic). The runs with L_A at +6 % and
       -6 % are still to be made.
     - System bench with L_A at 131.44 and 116.56 nH at ss_cold and ss_hot on the extracted blocks,
       recorded, with the 4 mismatch seeds at ss_cold. The tuning_model row needs the model to carry the
       code-change kick, or it cannot fail here.
     - no
   * - DR-31
     - serious
     - The plan keeps two spare codes at each end at every corner with L_A at -6 % and +6 % (DR-10, DR-27).
       With L_A at +6 % 915 MHz needs 230.2 fF across the antenna. The extracted resonator reads 225.4 and
       225.2 fF at code 0 and 232.1 and 231.9 fF at code 2 at ss_cold and ss_hot (resonator capacitance deck
       on the extracted blocks, main's detector). So resonance falls at code 1.46 and 1.53. With review3's
       detector, whose 0.1 pF couplers' met3 plates are modelled, it falls at code 1.20 and 1.23 (226.4 fF at
       code 0). Main's detector leaves its 1 pF couplers' plates out, which DR-25 puts at about 5.75 fF
       differential. With that added, code 0 at ss_hot is about 230.9 fF and the resonance falls below code 0.
       The top end has far more than it needs: L_A at -6 % resonates at code 16.3 at ff_hot and 13.1 at tt.
     - Take at least 1.7 fF (main's detector as simulated), 2.8 fF (review3's detector) or 7.5 fF (main's
       detector with its plates) off code 0 at ss_hot. Otherwise a review decision keeps one spare code at
       ss with L_A +6 % and the datasheet states it (DR-27's alternative).
     - Resonator capacitance at every code and corner on the extracted blocks with the detector's plates,
       against 230.2 and 259.6 fF; model bench at L_A -6 % and +6 %.
     - no
   * - DR-32
     - serious
     - The noise row was missed at ss_hot on the extracted blocks: 4.637 dB against 4.5
       (``signoff sim signoff/maeboostlna.toml noise --corner ss_hot --samples 0``, extracted, best code 5).
       ff_hot reads 4.448 dB, 0.05 dB inside the row. tt reads 3.871 dB and ss_cold 3.527 dB. The schematic of
       the same netlists reads 4.457 dB at ss_hot. The missing plates of main's detector couplers (DR-25),
       the bank's island link resistance (DR-33) and the antenna nets' counted resistance are not in
       that figure, and each makes it worse. The output tank does not set it: the extracted tank MIM at W
       17.9 and 17.5 instead of 18.28 moves the gain at ss_hot from 24.00 to 25.17 and 26.14 dB but leaves
       NF at 4.655 dB (noise_contributions deck, extracted).
     - The cascode node is redrawn (buses in the row, shield, crossover): 4.556 dB at ss_hot on the extracted
       blocks, 0.064 dB back. The extracted core and bank need 0.056 dB more; the ladders' joint capacitance
       and the bank's Q at the best code are the levers left, with 0.11 dB still on the cascode nodes' wiring
       and 2.4 fF a node in the neutraliser gates.
     - noise_figure row on the extracted blocks at every corner.
     - yes (row missed)
   * - DR-33
     - serious
     - The layout script counts 3.05 and 3.28 ohm from bit 4's p and n plates to its switch, in series with
       the bit, but the capacitance-only extraction leaves it out. Put into the extracted bank as two
       resistors, it lowers Q at code 31 at ss_hot from 90.17 to 80.95 (bank_sweep deck, ss_hot, extracted
       plus the two resistors). The block's own row bank_q asks for 90. The hand value agrees: 73 fF of
       bit 4 at 915 MHz with 6.33 ohm adds 1.12 uS to 9.81 uS. The antenna nets' 0.13 ohm a side with every
       bit on brings it to about 79.5. Bits 0 to 3's links are not counted and only lower it further.
       The block configuration passes only because no run carries the resistance.
     - The islands' bars are 2 um tall, met1 to met3 with cut arrays, and the switches carry six contacts a
       half strip. The switches are 4.3 um a LSB, and the top plates are on the antenna. The script counts
       every island: 1.15 and 1.21 ohm on bit 4's p and n, 5.65 and 6.10 on bit 0's (3.05 and 3.28 on bit 4
       before). Put into the extracted bank as ten resistors, they give Q 85.08 at code 31 at ss_hot
       (75.24 before, counted the same way) and 145.37 at tt. The bank's own row reads 91.26, and code 0
       is 44.44 fF (bank_sweep, extracted). The switches' contacts alone hold Q at 88.09, so 90 needs more
       contacts a finger or a wider switch (failure note "Island resistance of the single-plate bank").
     - bank_sweep on the extracted bank with the counted resistances inserted by hand: Q at every code at
       ss_hot, 90 or more at code 31. The counts are not yet carried in the deck.
     - no (85.08 with the counts)
   * - DR-34
     - minor
     - The neutralisers sized as five devices of four 1.22 um fingers a side (24.4 um) for M1 at W 5 read
       1.119 (tt), 1.097 (ss_cold), 1.107 (ss_hot), 1.166 (ff_hot) and 1.221 (ff, 1.3 V, 70 C, res and cap high)
       of Cgd of M1 on the W 4 core on the schematic alone (core_input deck), against DR-16's rule. The core
       did not ring there (ring_kick -125.1 dB at that crossing, schematic).
     - Resized to the W 4 core: five devices of three 1.28 um fingers a side. With the extracted wiring (0.79
       and 0.72 fF from each gate to the opposite drain, 0.30 and 0.18 fF to its own) they read 0.915 to 0.971
       of Cgd over the locked corners (core_input deck plus the extracted ties).
     - core_input deck; lna_core's own configuration (SIGNOFF PASS); stability row on the extracted blocks.
     - yes
   * - DR-35
     - minor
     - On the extracted core at its operating point, with both drains and both outputs driven in turn, the
       capacitance from each gate to the opposite cascode node over that to its own is 0.915 and 0.920 (tt),
       0.898 and 0.903 (ss_cold), 0.951 and 0.957 (ff_hot), and 0.995 and 1.001 at ff, 1.3 V, 70 C with res
       and cap high (p and n sides). The n side is at Cgd there, and the netlist's 0.93 to 0.97 is missed at tt
       and ss_cold. Each gate also couples 0.51 fF to its own output and 0.23 fF to the other
       output, which no neutraliser covers (same probe). The schematic reads 0.957 at that crossing
       (core_input deck).
     - Open. The probe was run on the W 3.7 neutraliser; with three 1.28 um fingers the sum of the deck's devices
       and the extracted ties reads 1.009 (p) and 1.015 (n) at that crossing. Size the neutraliser from the
       extracted probe at the worst crossing (about 2 % smaller), and state the gate-to-output coupling in the
       core's comment.
     - Probe deck on the extracted core at the locked corners and crossings; ring_kick at the crossing.
     - no
   * - DR-36
     - minor
     - The kit's MIM model is ca (W + dw)(L + dw), with dw 0.15 um nominal, 0.245 at cap high and 0.055 at cap
       low. One plate a bit is therefore binary only at nominal. In LSB plates bit 4 weighs 14.93 at cap high
       and 17.22 at cap low (bit 3: 7.55 and 8.51). The extracted resonator's steps are monotonic (smallest
       0.71 LSB), but the step from code 15 to 16 is 1.40 LSB at ss_hot, 1.87 at tt and 2.40 at ff_hot
       (6.02 fF against an average of 2.52 fF), and 7 to 8 is 1.83 LSB at ff_hot (resonator capacitance deck,
       extracted). At ff_hot with L_A about -5 % the resonance falls in that step: up to 3.0 fF of detuning,
       about 0.24 dB of lost gain against 0.04 dB for an even step (hand, loaded Q 20).
     - Draw bits 3 and 4 as two and four plates of bit 2's size. This brings the MIM step from 15 to 16 to
       0.86 (cap high) and 1.15 LSB (cap low), against 0.60 and 1.46. Otherwise state a step budget.
     - Resonance sweep steps at every corner on the extracted bank within a stated band (for example 0.5 to
       1.5 LSB).
     - no
   * - DR-37
     - minor
     - DR-5's test asks the halved step to give the same code and a loss within 0.1 dB. The step set recorded
       in DR-5 ends on code 17, 0.13 dB below code 16, at 50 ps with a charge tolerance of 1e-16, and on code
       16 with the bench's own 1e-15. At 50 ps a 915 MHz cycle holds 21.9 points, so a sampled trough can miss
       the true one by 1 - cos(pi h / T) = 1.03 % of the amplitude, 2.1 mV at 200 mV. At 15 ps that is 0.09 %.
       The 2.1 mV is about 1.1 mV at vdet with the detector's compression, the size of the 1.7 mV between
       codes 16 and 17. The bench's outcome near the best code is therefore set by the step.
     - The bench runs at 15 ps with vntol 1e-9 (DR-38), where a sampled trough misses the true one by 0.09 %.
       Halved to 7.5 ps, each step with its own tone, it ends on the same codes at tt and ss_hot (DR-5).
     - The system bench at 7.5 ps against 15 ps at tt and ss_hot (extracted), recorded in DR-5; make
       system-steps has not been run on the alternating holds.
     - yes
   * - DR-38
     - serious
     - At 15 ps the search ended on code 31 (tt, ss_hot): swaps moved vbest 13 % towards vdet a code.
     - Equal holds, one compare, pointer to the best, settle cycle, vntol 1e-9.
     - System bench at 15 ps.
     - yes

Changes since the review
------------------------

The first simulations changed the plan in two places, and the review of the built design (DR-20 to DR-24)
read both: the detector became a pair of PMOS valley followers whose falling level vdet is compared with vbest
on the comparator's inp, with a 15-cycle first clear in which rst and take set both holds to code 0's level,
and the core went to 2 x 44 uA from a 1:11 mirror with the cascode at L 0.18. Five later changes were read by
DR-25 to DR-28:

- The followers see the antenna through 1 pF couplers, and their gates are returned to vss only in the first
  clear, through a stacked pair of weak NMOS gated by rst and take together (DR-21). Each capture switch has a
  5.3 k poly resistor in series (DR-23).
- The cascode gate is lifted from the replica's gate by the reference current through poly, instead of coming
  from vdd, and the vcas branch is gone (DR-22). The reference is 4.1 uA.
- The search keeps 10 cycles a code, but the second of the two cycles after rst falls now sits between the two
  compares, as a cycle of comparator reset in which swap moves (DR-20). rst, take, the guard cycle and the code
  change keep their cycles, so take still never overlaps rst or a code change outside the first clear (DR-2,
  asserted by the logic bench). The first compare now comes 20 ns after rst falls instead of 40 ns; the
  comparator_swap deck shows the pair's gates within 0.2 % of the holds 20 ns after a full-gap swap at
  ss_cold with 0.45 V inputs.
- The system bench runs at a 50 ps step with pre-warped tones chosen for the step (DR-5, DR-28) and reads the receive gain 0.3 us after
  done (DR-12).
- lna_core, lna_bias and tune_bank are drawn and extracted; the bank's switches are back at 4.2 um a LSB, its
  centring unit is gone, and the neutraliser is set from the extracted core (DR-22, DR-29).
- For DR-29 the bank has one MIM a side for each bit, the core's couplers are cap_mim_m3_2, M1's units are
  W 4 (the replica and the detector's reference stack follow), the neutralisers are three fingers of 1.28 um,
  each an instance, and the output tank MIM is centred at tt on the extracted core.
- The detector's couplers are 0.1 pF with their bottom plates carried as estimated wire loads, and the gates'
  reset is released 43 to 132 ns into the first clear (DR-25). The comparator's latch NMOS are regular-vt
  devices and its output inverters are skewed low (DR-24).
- For DR-38 the search alternates between two equal holds, hold_a and hold_b, each on one comparator input.
  The logic keeps a pointer to the hold that carries the best, samples each code into the other, compares once
  and flips the pointer on a take. The crossbar, swap, rst, take and the guard cycle are gone. A code takes 6
  cycles: the bank settles for one, the sample line is high for three, then a release cycle and the compare.
  The system bench runs at 15 ps with vntol 1e-9.

Open against the plan's budgets (not rows of the specification), each listed in signoff/pending:

- DR-24's loss budget: 3 sigma of the comparator's offset over 80 seeds costs 1.03 dB at tt, 0.60 dB at
  ss_cold, 0.90 dB at ss_hot and 3.31 dB at ff_hot, against 0.6 dB. At ff_hot the holds sit at 0.14 V and the
  latch's mismatch reaches the input almost unscaled (9.21 mV sigma); a clocked preamplifier ahead of the
  latch, or a detector level that rises at ff_hot, would close it.
- The detector puts 3.7 to 4.2 fF on the resonator when on, against 3 fF (DR-25).
- The reference pin sits 73 mV below vdd at ss_cold (DR-26); every 10 mV of headroom bought inside lna_bias
  costs M1 10 mV of Vds, and 150 mV costs about 0.03 dB of noise figure at ss_hot.
- The detector draws 5.9 to 8.2 uA when on (8.2 uA at ss_hot), against 7 uA. It is off in receive mode.
- The noise figure at ss_hot with 10 fF from each gate to vss and 1 fF from each gate to its own drain is
  4.50 dB on the schematic (noise_contributions deck), against the 4.25 dB that DR-22 sets before drawing.

The comparator's current with its clock low is leakage alone (0.09 nA at ss_cold, 1.68 uA at ff_hot, in the tail
and latch; comparator_decision), which meets its budget of no static current beyond leakage.
