Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through
it by hand from the kit's model parameters, and a second reading added DR-17 to DR-19. Each row gives the
failing case, its severity, the fix, and the test or run that covers it. "Exists" says whether that test or run
is in the project now; a row marked "no" is listed in signoff/pending.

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
     - Every search transient at 15 ps or less.
     - System bench at 15 ps; the same run with the step halved, recorded.
     - 15 ps yes; halved-step run no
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
     - Receive window starts 1.6 us after done.
     - System bench.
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
     - benches/blocks/ladder_convergence.sp.
     - yes
   * - DR-18
     - serious
     - Capacitance-only extraction leaves out the antenna trunk's series resistance; 2.5 ohm a side is
       enough to miss the noise row.
     - Trunk budget of 1 ohm a side, carried as series resistors in the top level; the drawn core must be
       simulated with its wire and via resistance on the antenna, gate and bank nets.
     - Noise row on the schematic with the budget; extracted run with resistance.
     - schematic yes; extracted no
   * - DR-19
     - serious
     - The search logic's 50 MHz clock kept running in receive mode, about 29 uW that the power bench did
       not count.
     - The logic's clock goes through a kit clock gate, closed from done until the next reset; the power
       bench runs the 50 MHz clock into that gate.
     - power bench (the clock gate at transistor level); the routed logic's leakage to be added from the flow.
     - gate yes; leakage no

Changes since the review
------------------------

Two changes to the plan came out of the first simulations. Neither has had a review of its own yet, and that
review is listed in signoff/pending.

- The detector is a pair of DC-coupled PMOS valley followers with their gates on the antenna terminals, in
  place of AC-coupled NMOS followers. vdet falls as the tone grows, rst makes vdet sample the valley node and
  take makes vbest sample it, and the top level feeds vbest to the comparator's inp so that q = 1 still means
  that the present code beats the held best. The first clear lasts 15 cycles, and rst and take together set
  both hold capacitors to code 0's level instead of emptying them.
- The core runs at 2 x 44 uA from a 1:11 mirror, with the cascode at L 0.18, to hold the noise row at ss_hot.

Open against the plan's budgets (not rows of the specification):

- The comparator's offset is 3.4 mV sigma at tt (20 seeds), against a budget of 1.5 mV. The pfet_01v8_lvt
  mismatch constant needs about 100 um^2 a device for 1.5 mV, about 1 pF of gate, which the hold capacitors
  cannot absorb at a swap.
- vbest moves by about 6 % of the vdet to vbest gap at each swap when a code is not taken, against a budget of
  well under 1 mV.
- The detector draws about 6 uA when on, against a budget of 2 uA. It is off in receive mode.
