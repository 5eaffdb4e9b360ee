Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through
it by hand from the kit's model parameters, and a second reading added DR-17 to DR-19. A reading of the built
design added DR-20 to DR-24. A reader who had no part in the later changes (the coupled detector, the lifted
cascode gate, the new search sequence, the system bench's step and the drawn blocks) added DR-25 to DR-28, by
reading and hand calculation with two block decks run to confirm cases. DR-29 came from the extracted blocks.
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
     - A guard cycle with take, rst and the compare clock low and the code held.
     - Icarus bench (tests/bench), run by pytest and by the logic bench: fails if take overlaps rst or a code
       change outside the first clear. System bench.
     - yes
   * - DR-3
     - serious
     - A negative comparator offset lets every following lower code replace the held best, so the search
       walks down the skirt and ends at code 31.
     - Compare twice with the inputs swapped and take only when both agree, so the offset becomes hysteresis
       in favour of the held best.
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
       resonance keeps its detuning from the tone at any step. The bench runs at 50 ps.
     - tests/test_system_bench.py (pre-warping on a trapezoidal RLC tank). ``make system-steps`` at tt on the
       schematic netlists as they stood before the DR-29 changes, each step with its own tone
       (DR-28) and a charge tolerance of 1e-16: code 16 and 0.00 dB of loss at 7.5, 15, 25 and 30 ps, code 17
       and 0.13 dB at 50 ps. The bench's own run at 50 ps (charge tolerance 1e-15) ended on code 16. An
       earlier set at 7.5 to 50 ps with one tone gave code 13 and 0.00 dB at every step.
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
       it moves by 0.04 dB at a 7.5 ps step; at 15 ps and more it rises slowly by 0.1 to 0.2 dB instead, so
       the bench's window (50 ps) reads 0.07 dB low at tt against 7.5 ps and never high.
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
       drawn ladder, driven differentially with every other net at AC ground, reads 12.71 uS at tt
       against 10.20 uS for the 32 kit segments (12.75 against 10.62 uS at ss_hot). The extracted capacitors
       from the ladders' inner nodes to vss (26.7 fF a side, 0.43 fF a joint) make the difference: without them
       the drawn ladder reads 9.64 uS at tt, and without the 17.2 fF between inner nodes 12.72 uS. The kit's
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
     - A reset cycle between the two compares. swap rises on its rising edge, 10 ns after the compare clock
       fell and 20 ns before the second compare, and falls 30 ns into the reset after the second compare.
     - Logic bench asserts that swap changes only after the compare clock has been low for half a cycle and
       stays still for half a cycle before a compare (planted fault swap_in_compare).
       benches/blocks/comparator_swap.sp, driven by the logic through d_cosim and the kit buffers, keeps
       0.85 (tt), 0.86 (ss_cold), 0.86 (ss_hot) and 0.83 (ff_hot) of the gap (schematic).
     - yes
   * - DR-21
     - serious
     - The valley followers' gates sat on the antenna terminals, whose DC level only the rectifier's 25 k
       returns set; a harvester holding them 0.1 V higher lifts every valley by 0.1 V, and at ss_cold the
       capture switch and the comparator stop working near 0.6 V.
     - The followers see the antenna through 1 pF MIMs, and their gates are returned to vss only in the first
       clear (rst and take both high) through a stacked pair of weak NMOS, so their DC level no longer depends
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
       303 mV); cascode sources inside M1's drains; coupler capm on the gate, met3 on the antenna; neutraliser
       set again from the extracted core (W 4.8, 0.94 to 0.97 of Cgd with the drawn wiring); vcas branch
       removed.
     - noise_contributions deck at ss_hot with 10 fF from each gate to vss and 1 fF from each gate to its own
       drain: 4.248 dB (schematic, before the neutraliser went to W 4.8). noise_figure on the extracted core
       is missed, because the resonator sits below the bank's range (DR-29).
     - schematic yes; extracted missed
   * - DR-23
     - minor
     - The bench tone was locked to the 50 MHz clock, so every code sampled the 1 mV ripple at twice the
       carrier at the same phase.
     - A 5.3 k poly resistor in series with each capture switch: R x C_hold 3.5 to 10 ns over corners and
       levels. The tone is chosen for the step (DR-28): at the bench's 50 ps step 915.18 MHz, so that each code
       samples that ripple 0.58 of its period after the one before.
     - capture_switch deck at every corner (schematic); system bench; tests/test_system_bench.py checks the
       slip at every step used.
     - yes
   * - DR-24
     - minor (plan budget)
     - The offset budget of 1.5 mV sigma costs about 1 pF of gate; what the search needs is a bound on its
       loss.
     - Loss budget: 3 sigma / (k x slope) of 0.6 dB or less at every corner.
     - detector_transfer (slope per dB), comparator_offset at each corner's level over 20 seeds,
       comparator_swap (k); tuning_model at +3 and -3 sigma.
     - runs yes; budget missed: 0.91 (tt), 0.67 (ss_cold), 0.89 (ss_hot) and 3.18 dB (ff_hot)
   * - DR-25
     - serious
     - The detector's 1 pF couplers have capm on the follower gate, so their met3 bottom plates sit on the
       antenna. The kit model gives that plate no capacitance and the detector stays a schematic, so no run
       carries it. The core's coupler of the same size extracts 11.5 fF a side, so the detector loads the
       resonator with about 8.8 fF differential against the plan's 3 fF (detector_load deck at tt with
       11.5 fF added from each antenna terminal to ground: 8.74 fF on, 8.10 fF off).
     - Couplers of 0.1 pF (about 3.8 fF differential in all), each gate with a half-width dummy on the
       clear's complement, since the reset pair's 0.87 fC release charge gives 8 mV on 0.1 pF.
     - detector_load deck with the coupler's bottom plate on the antenna; the gain deck's resonance sweep.
     - no
   * - DR-26
     - serious
     - The cascode lift runs the reference current through about 97 k of poly above the replica's gate. At
       ss_cold the reference pin sits at 1027 mV, 73 mV below vdd (bias_mirror deck with v(iref) printed,
       schematic). The bench's ideal source works there; a real current source from vdd does not (a
       weak-inversion PMOS already loses 4.5 % at 73 mV).
     - Size the lift for M1 at its saturation voltage plus 100 mV at ss_cold instead of the present margin,
       set the DIBL trim again, and state the pin's compliance (0.15 V below vdd or more) as an interface
       condition.
     - bias_mirror deck printing vdd - v(iref), 150 mV or more at every corner and crossing.
     - no
   * - DR-27
     - serious
     - The resonator's window was taken at nominal L_A. With L_A +6 % (131.4 nH) 915 MHz needs 230.2 fF, so
       for two spare codes code 0 may carry about 225 fF at ss_hot, not 237 fF. The schematic (195.2 fF) then
       leaves 30 fF for drawing, and the extracted devices alone (212.7 fF) leave 12 fF for all wiring.
     - The plan's resonator budget is stated at ss_hot with L_A +6 %, and every lever is weighed against it;
       or a review decision keeps one spare code there (about 228 fF) and the datasheet states it.
     - Gain bench best code at every corner (extracted); the model bench's best code at L_A -6 % and +6 %.
     - gain bench yes; model no
   * - DR-28
     - minor
     - The pre-warped tone lands near the clock grid at some steps of the recorded runs: the ripple at twice
       the carrier slips 0.073 of its period a code at 7.5 ps and 0.081 at 30 ps, so the reference run and
       the 30 ps corner runs do not show DR-23's sampling error. At 40 ps 914.96 MHz slips 0.384 against
       0.400 for 915 MHz.
     - The bench chooses the tone for each step, the one nearest 915 MHz (within 1 MHz) whose pre-warped
       slip a code lies between 0.33 and 0.42 or 0.58 and 0.67: 914.315 MHz at 7.5 ps, 914.74 MHz at 15 ps,
       915.59 MHz at 30 ps, 915.18 MHz at 50 ps.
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
     - Open. The fixed capacitance across the antenna must be cut in the plan (large bits as single MIMs,
       a narrower M1 with its noise shown at ss_hot, the detector's couplers of DR-25, the cascode node and
       the bank drawn compact), then the bank centred again against DR-27's window.
     - gain, noise and system benches on the extracted blocks at every corner.
     - yes (rows missed)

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

Open against the plan's budgets (not rows of the specification), each listed in signoff/pending:

- DR-24's loss budget: 3 sigma of the comparator's offset costs 0.91 dB at tt, 0.67 dB at ss_cold, 0.89 dB at
  ss_hot and 3.18 dB at ff_hot, against 0.6 dB. The detector's slope at 200 mV is 12.8 to 15.1 mV/dB at tt and
  the ss corners (the plan assumed 19.5) and 9.1 mV/dB at ff_hot, where the valley sits at 0.15 to 0.20 V and
  the comparator's offset is 8.0 mV sigma. Closing it needs a detector level that does not fall at ff_hot and
  about half the offset.
- vbest moves by 12 to 18 % of the vdet to vbest gap at each swap when a code is not taken (comparator_decision
  deck, before the reset cycle between the compares), against well under 1 mV.
- The detector draws 6.3 to 8.3 uA when on (8.3 uA at ss_hot), against 7 uA. It is off in receive mode.
- The noise figure at ss_hot with 10 fF from each gate to vss and 1 fF from each gate to its own drain is
  4.50 dB on the schematic (noise_contributions deck), against the 4.25 dB that DR-22 sets before drawing.

The comparator's current with its clock low is leakage alone (15.8 nA at tt, 1.68 uA at ff_hot, in the tail and
latch), which meets its budget of no static current beyond leakage.
