Design failures
===============

Each entry is a failure met while designing, with its cause and fix. Figures are from the block decks in
benches/blocks, run with ``scripts/run_block.py`` on the schematic, unless an entry says otherwise.

Bias mirror 17 % high
---------------------

M1 carried 17 % more than ten times the replica. The replica sat at the knee (Vds 0.10 V) and the cascode at
L 0.15 had strong DIBL, so M1 and the replica saw different drain voltages. We moved both cascodes (M2 and its
replica) to L 0.25 and raised vcas so that M1 sits at Vds 0.25 V, which put the mirror within 2.7 % at every
corner (bias_current deck).

Mirror 36 to 59 % off with multi-finger devices
-----------------------------------------------

ngspice picks the kit's model bin from the total width, so W 5 nf 2 and W 50 nf 20 fall in different bins even
at the same finger width, and nf 1 against nf 2 alone differs by 5 %. M1 and M2 are now repeated unit instances
identical to the replica and its cascode.

Neutralising capacitance above Cgd
----------------------------------

A full-width copy of M1's unit (two 5 um overlap edges a unit) gave 1.005 to 1.026 times Cgd of M1, which
turns the neutralising feedback positive. At W 4.6 it was still 0.998 at ff_hot. We use W 4.4, which gives
0.86 to 0.96 of Cgd over tt, ss_hot and ff_hot (core_input deck). The ratio moves by about 10 % over corners
because the overlap is bias dependent and M1's Cgd has an intrinsic part.

Gate ladders that do not converge when split into kit instances
---------------------------------------------------------------

Splitting a 590 k ladder into more res_high_po instances adds contact heads and 2.08 um of end capacitance
for each instance, so chains of 2N and 4N instances drift by 3.5 % and 5.4 % in 915 MHz conductance. They are
different drawn resistors, not finer meshes of one. The ladder_convergence deck therefore splits each drawn
segment into 2 and 4 sections built from the kit's own sheet and capacitance parameters, which reproduce the
kit chain exactly. At 32 segments a side, doubling changes the conductance by 0.7 % (tt) and 0.9 % (ss_hot).

Noise figure read as 94 dB
--------------------------

The first noise deck read ``inoise_spectrum`` as a power density. ngspice gives it in V/rtHz, so it must be
squared before dividing by 4kTR.

Bank Q 75 at ss_hot
-------------------

With 3.5 um of switch width for each LSB, the bank's worst Q at ss_hot (1.1 V, 70 C, cap high) was 75, because
the switches' gate drive is lowest there. 4.2 um for each LSB gives Q 90 at the cost of about 3 fF more off
capacitance (bank_sweep deck).

Multi-finger pfet_01v8_lvt stops ngspice
----------------------------------------

A pfet_01v8_lvt with nf 4 of 0.42 um fingers stops with a BSIM parameter fatal error, because ngspice picks the
model bin from the total width. We repeat single-finger instances.

Comparator crossbar too slow at ss_cold
---------------------------------------

Crossbar switches of 0.5/0.5 um were subthreshold at ss_cold with a 0.5 V common mode (about 160 k, 7 ns), so
the pair's gates still carried the previous input and 2 to 3 of 24 decisions were wrong. Widening them to
N 12 um and P 24 um fixed the decisions but raised the charge that each swap moves between the hold nodes
(see the next entry).

Compare clock with no low time
------------------------------

Holding the compare clock high for two whole cycles in a row leaves no falling edge, so the comparator never
resets between the two compares. The logic now raises the compare clock for the first half of each compare
cycle only, and swap changes on the falling edge.

Search logic never reset in d_cosim
-----------------------------------

With reset_n held low from time 0, d_cosim sees no edge, the logic never resets and the clock gate stays
closed. The benches now take reset_n high, then low, then high.

Search transient stalled at the clock gate
------------------------------------------

The first system run stopped at 175 ns with "timestep too small" on the logic clock source, at a falling edge
of the clock gate's input. Moving the edge by 3.7 ps or using the gear method did not help; a charge tolerance
of 1e-15 did, and the system deck sets it.

Search twice as fast in d_cosim
-------------------------------

In the first system run done rose at 3.3 us instead of 6.5 us, and the receive window then read the
transmitter tone (57.6 dB). The logic's clock came through an adc_bridge with separate low and high thresholds,
and the unknown state between them gave the Icarus logic two rising edges for each clock edge (0 to X and X to
1), so it stepped each code in 5 cycles. The bridge now has one threshold at half the supply, and the system
bench refuses a receive window that starts less than 200 ns after the tone stops. The Icarus bench cannot see
this, because it drives the logic with a clean clock.

Antenna resistor at 317 K in .noise
-----------------------------------

The noise bench first gave the antenna resistor ``temp=16.85`` so that it would be a 290 K source. This
ngspice reads an instance temp as an offset from 27 C in .noise, so the source sat at 317 K at every corner and
every noise figure read about 0.14 dB high (a one-resistor deck gives a noise ratio of 1.093 against 290 K).
The antenna resistor is now noiseless and the noise bench adds 4kT0R at 290 K by hand.

Noise figure 4.82 dB at ss_hot
------------------------------

With the first core (2 x 41 uA, cascode nfet_01v8_lvt at L 0.25) the noise bench read 4.82 dB at ss_hot. The
.noise contributions put the cascode at 0.18 of F - 1 against 0.03 in the plan: its Cgs of about 30 fF and the
junctions on the cascode node let its channel noise through, most of it coming back through Cgd of M1. We made
three attempts, each on the signoff noise bench (figures before the source-temperature fix above):

1. Cascode at L 0.15, 10 units: 4.71 dB at ss_hot. Its share fell only to 0.14.
2. 2 x 44 uA (11 units of M1, mirror 1:11), cascode at L 0.15, vcas raised: 4.49 dB, but the L 0.15 cascode's
   DIBL put the mirror 9.5 % high at ff_hot, and the higher vcas pushed the replica cascode toward triode. Not
   kept.
3. 2 x 44 uA with the cascode at L 0.18 and vcas unchanged: 4.57 dB. Kept. The mirror is within 4.9 % at every
   corner and the neutralising capacitors are 0.85 to 0.97 of Cgd.

With the source-temperature fix the kept design reads 4.43 dB at ss_hot and 3.65 dB at tt. Receive power at
tt rose from 105.6 to 117.1 uW, 3 uW inside the row.

Replica scaled in width lands in another model bin
--------------------------------------------------

A 4.44 um replica in place of a 5 um unit gave 8 to 12 % mirror error, because ngspice picks another model bin.
Ratios are built from repeated identical units only.

Detector gate bias rectified the tone
-------------------------------------

The first detector had AC-coupled NMOS followers whose gates were biased through weak-inversion PMOS
resistors. Such a resistor conducts exponentially in one direction only, so the gates' DC level fell by about
100 mV under a 200 mV tone, and vdet rose by 0.5 mV from 178 to 200 mV peak at tt (and fell at ss_cold)
instead of about 11 mV. A linear res_high_po of a few megohm would carry about 40 fF of end capacitance onto the
resonator. We replaced the followers (see the next entries).

Disabled detector loaded the resonator
--------------------------------------

The same detector parked its gates at vdd through a PMOS while disabled, which put about 54 k differential
across the resonator in receive mode: the gain bench read 25.4 dB and the noise bench 5.2 dB at tt, where the
core alone gave 27.9 and 3.8 dB. The detector is now a pair of PMOS valley followers with their gates directly
on the antenna terminals, which the rectifier holds at 0 V. There is no coupler, bias resistor or park switch.
The detector puts 2.2 fF and over 200 M on the resonator when on, 1.6 fF when off (detector_load deck, tt).

Valley detector too slow from a precharge
-----------------------------------------

Precharging vdet to vdd and letting the followers pull it down left vdet 37 mV short at the first compare,
because the capture switch barely conducted at 0.4 V with its body effect and the followers sit in moderate
inversion at each valley. vdet now samples the always-driven valley node during rst through a wide L 0.5
switch, and vbest samples it during take through an identical switch and capacitor.

Detector current 2.6 to 11 uA over corners
------------------------------------------

The pull-up's reference was a narrow copy of the core unit with a 0.7 V drain. Four core units in series at
vgb now set it, so it follows the core's bias: 6.1 to 6.7 uA over corners.

Driven vdet during the compares
-------------------------------

A vdet still driven by the followers during the compares would absorb the comparator's kickback while vbest
keeps it, which acts as an offset in the wrong direction. vdet is therefore sampled only while rst is high, so
both hold nodes see the same kickback.

Comparator wrong at 0.5 V inputs at ss_cold
-------------------------------------------

The crossbar's PMOS, with their wells at vdd, barely passed 0.5 V, so 10 to 20 mV of reset kickback stayed on
the pair's gates and decisions took up to 46 ns. The crossbar PMOS now have their wells tied to their inputs,
and the pair moved from L 1.5 to L 0.5.

Swap shared 72 % of the hold difference
---------------------------------------

In the first comparator the pair's gate capacitance (about 110 fF with the crossbar) moved charge between the
hold nodes at every swap, so only 0.28 of the vdet to vbest difference reached the second compare and vbest was
pulled toward vdet by about a third of the gap when a code was not taken. Larger holds (0.75 pF each), a
smaller pair (L 0.5, W 60) and a tail pulled to vss during reset, which keeps the pair depleted while swap moves
its gates, leave 0.88 of the difference at tt. vbest still moves by about 6 % of the gap at each swap when a
code is not taken (about 1 mV at a 10 mV gap), which is open.

Search ended on code 0 at ss_cold and ss_hot
--------------------------------------------

The first runs of the system bench at every corner ended on the best code at tt and ff_hot but on code 0 at
ss_cold and ss_hot (tuning loss 9.7 dB). The detector is enabled at the start of the first clear, and the
valley node with both 0.75 pF hold capacitors took about 120 ns at ss_cold to rise from 0 V, so the three-cycle
clear left vbest at 0.19 V, below every code's level. For a valley detector that is a better level than any
code can reach, so nothing was taken. The first clear now lasts 15 cycles, and both hold capacitors settle to
code 0's level before the search starts.

Noise margin for layout
-----------------------

Before drawing, the noise figure at ss_hot with 10 fF from each gate to vss and 1 fF from each gate to its own
drain had to read 4.25 dB or less with receive power at 115 uW or less. The first design read 4.48 dB there
(noise_contributions deck, schematic). The attempts, all at ss_hot on that deck with the added parasitics unless
stated:

1. vcas lifted from the replica by the reference current, vcas branch removed: 4.45 dB with M1 at Vds 0.28 V. The
   cascode's share fell from 0.19 to 0.17. Kept.
2. M1 as 22 units a side at half density (1:22, 2 uA reference): 4.96 dB. The gate capacitance cost more than the
   gm/ID gained. Not kept.
3. M1 as 22 units of W 2.5 a side (1:22, 2 uA reference): 4.48 dB, because W 2.5 falls in another model bin.
   Not kept.
4. M1 units of W 3 to 7 at the same current: 4.48 (W 3) to 4.67 dB (W 7); W 4 to 4.5 read within 0.02 dB of W 5.
   Not kept.
5. Cascode sources drawn inside M1's drains: 4.43 to 4.40 dB. Kept.
6. Cascode W 1.5 or W 3, or L 0.15 with a larger trim: no gain (W 3 read 0.03 dB worse), and L 0.15 put the
   mirror 6 % high at ff_hot. Not kept.
7. Bank switches 1.5, 2, 2.5 and 3 times wider: 4.31, 4.26, 4.24 and 4.23 dB, the wider ones by moving the best
   code at ss_hot to 2 and 0. Without the centring unit, twice wider read 4.30 dB (codes 2 higher).
8. Neutraliser from 0.89 to 0.95 of Cgd (with the doubled switches, as 9 to 11): 4.28 to 4.26 dB. W 5.2 reached 0.99 of Cgd at ff_hot, so W 5.1.
9. Lift resistor from 70 to 90 um: 4.26 to 4.23 dB; L 84 kept for 78 mV of headroom at the reference pin at
   ss_cold.
10. Two replica cascode units in place of the trim resistor: same noise at the same power but 0.7 % less core
    current at ss_hot. Not kept.
11. Replica of two M1 units in series for a 1:22 mirror: 11 to 17 % off. Not kept.
12. The doubled switches of attempt 7 (4.25 dB here) made the system bench at ss_cold end on code 16 (tuning loss
    10.5 dB), so they were put back (see the next entry).

The kept design reads 4.41 dB (4.36 without the added parasitics, 4.35 on the noise bench) at 114.9 uW, against the
4.25 dB target, which is not met. The noise figure moves by about 0.02 dB for each 1 % of core current, which the
power row limits.

Doubled bank switches broke the search
--------------------------------------

With 8.4 um of switch per LSB (worst Q 199 against 96) the system bench at ss_cold ended on code 16, 10.5 dB below
the best code. Each switch's channel charge kicks the antenna's common mode when the code changes, the kick decays
in about 40 ns through the rectifier's returns and the core's couplers, and the valley detector follows the lower
terminal, so at the change from code 15 to 16 (all five bits) vdet was 30 to 45 mV too low at the end of the 60 ns
rst window. vbest had crept up by 40 mV over the ten codes before, so code 16 was taken. The code_kick deck gives the
error of the first sample as 2.7 mV for the first design and 13.5 mV with doubled switches, and 6.9 and
17.9 mV with the coupled detector. The switches are back to 4.2 um per LSB.

Mirror 5 % high at ff_hot with the lifted cascode gate
------------------------------------------------------

With vcas lifted from the replica, M1 ran 5.0 to 5.3 % above 11 x iref at ff_hot: the core cascodes, with their
drains near vdd, have 15 to 30 mV less threshold than the replica cascode (drain at vgb) through DIBL, so M1 sat
above the replica's Vds. A 4 um poly trim puts the core's cascode gates 17 mV below the replica's: -0.6 to +2.6 %.

Detector on the antenna's DC level
----------------------------------

The valley followers' gates sat on the antenna terminals, so a harvester holding them 0.1 V higher lifted every
level by 0.1 V. At ss_cold the NMOS capture switch then took 50 ns to settle at 0.55 V and the comparator gave
16.7 mV sigma at a 0.6 V common mode (comparator_offset deck). A transmission gate whose PMOS well sat on the valley
node coupled its gate-to-well capacitance (about 140 fF) into the valley node at every rst edge (take error -3.9 mV at
tt), so it was not kept either. The gates are now coupled through capacitors and reset in the first clear.

Coupled detector gates: clipping and drift
------------------------------------------

A series reset pair gated by rst and take clipped the tone's negative peaks by 24 mV whenever rst alone was high,
because the mid node followed the gate below vss (take error -20 to -23 mV). A single device gated by rst AND take
fixed it. With 0.1 pF couplers the floating gates then drifted by -7 mV (ss_cold) and +6 mV (ff_hot) over a
6.4 us search, enough to favour early or late codes by 0.5 dB. 1 pF couplers and a stacked reset pair keep it
under 1 mV. A poly return in place of the reset (12 segments, 225 k) looked like 100 k at each gate at 915 MHz and
put the noise figure at 4.68 dB; not kept.

Neutraliser above Cgd at a crossing
-----------------------------------

At ff, 1.3 V, 70 C with res and cap high the neutraliser is 1.018 of Cgd of M1, because the high resistor corner
lifts M1's Vds to 339 mV and its Cgd falls. The ringing growth there is -123.2 dB (ring_kick deck), so the core does
not ring; the neutraliser is to be set again from the extracted Cgd.

Detector slope and comparator offset at ff_hot
----------------------------------------------

The detector's slope at 200 mV is 12.8 to 15.1 mV/dB at tt and the ss corners and 9.1 mV/dB at ff_hot, where the
valley sits at 0.15 to 0.20 V and the followers lose headroom; the review had assumed 19.5. At that level the
comparator's offset is 8.0 mV sigma at ff_hot (3.4 at tt). 3 sigma of offset then costs 3.3 dB with k = 0.8.

System bench near its time limit
--------------------------------

The whole circuit at one corner took 28 minutes of the bench's 30 (15 ps step, 8.7 us), and eight runs at
once (four corners, four mismatch samples) overran the limit. Three quarters of each time point is device
evaluation, and KLU against Sparse changed nothing. The bench then ran at 40 ps with its tones pre-warped for
the trapezoidal rule and reads the receive gain 0.3 us after done (7.2 us): at tt, schematic, 202 550 time
points and 640 064 iterations against 587 881 and 1 704 050, and 5:28 through signoff against 13:02 for the
earlier bench run beside it (analysis time 323 s against 776 s). That is 2.4 times less analysis time, short of
the 2.5 times aimed for; two 0.4 us windows run side by side gave 2.41 and 2.21. We then moved the bench to
50 ps, with the tone chosen for each step (DR-28) and its halved step (25 ps) run. Started together at tt on the
schematic, the landed 15 ps bench and the 50 ps bench took 1061.3 s and 371.4 s of analysis time (2.86 times
less), 1 702 338 and 576 779 iterations (2.95) and 587 840 and 177 008 time points (3.32), with a matrix load time of
743.6 s and 263.6 s (2.82). Both ended on the best code with no tuning loss. In the step set, the 50 ps run with a charge
tolerance of 1e-16 ended on code 17, 0.13 dB below code 16, where 7.5 to 30 ps and the bench's own 50 ps run
(1e-15) ended. The two codes are 0.13 dB apart, about 1.7 mV at the detector's slope at tt, half the
comparator's offset sigma.

Swap moved while the pair still conducted
-----------------------------------------

swap rose on the falling clock edge that ended the first compare. The crossbar moved within about 0.15 ns,
while the tail and the pair's drains took 0.5 to 1 ns to empty, so the pair's inverted channel shared its
charge with the hold capacitors. The comparator_swap deck, driven by the logic through the kit buffers as in
the top level, kept 0.57 of the vdet to vbest gap at the second compare (tt). swap now moves on the rising
edge of a reset cycle between the two compares, which keeps 0.83 to 0.86 over the locked corners.

Second compare in the clock's low half
--------------------------------------

A first fix kept 9 cycles a code: the second compare took the low half of the cycle after the first, and swap
moved on the rising edge between them, 10 ns before it. At ss_cold with 0.45 V inputs the crossbar had not
settled in those 10 ns, and the pair saw 0.79 of the gap while the holds kept 0.87. A whole reset cycle
between the compares gives the crossbar 20 ns, and the search keeps 10 cycles a code.

Search co-simulation deck stopped before done
---------------------------------------------

The search_cosim deck kept the timing of the 3-cycle first clear, so after the clear grew to 16 cycles it
stopped at 6.6 us, before done, and read code 31. Its detector levels and its stop now follow the 16-cycle
clear, and it ends on code 21 as expected.

Step stalled at 7.5 ps
----------------------

At a 7.5 ps step the system run stopped at 115 ns with "timestep too small" on the clock source, the stall
that a charge tolerance of 1e-15 had cured at 15 ps. A charge tolerance of 1e-16 runs through, and the bench
takes it as an option for such runs. The bench keeps 1e-15 at 50 ps, since 1e-16 costs 8 % more time points
at 30 ps.

Receive gain after done depends on the step
-------------------------------------------

With a long receive tail, the system bench at 15 to 50 ps shows the receive gain rising by 0.1 to 0.2 dB from
0.3 to 1.8 us after done, with a time constant of about 1.7 us, while at 7.5 ps it moves by less than 0.04 dB
and at 10 ps by 0.06 dB. Neither a smaller charge tolerance nor another tone phase changes the coarse runs.
The final code and the tuning loss are the same at every step. The bench reads the gain 0.3 us after done,
where the coarse step reads it low (0.15 dB at 40 ps at tt).

Bank Q lost in long island wiring
---------------------------------

The first bank drawing placed the units in a common-centroid array and routed each unit's island plate
through its column's track, two channels and a link to one switch a bit. The layout script counted 110 to
140 ohm on each bit's shared path (single via cuts at 15 ohm dominate), against 1.36 kohm of reactance on
bit 4's 128 fF, a Q of about 12 that capacitance-only extraction does not show. We redrew the bank as
cells, each unit pair with its own share of the switch, so that the RF current stays in the cell and only
dc runs in the long lines; the counted unit path is now 14 to 28 ohm against 21.7 kohm.

Bank and core parasitics push the resonator out of the bank's range
-------------------------------------------------------------------

With the drawn blocks extracted (capacitance only) the resonator carries 275.6 fF at code 0 at tt and
284.7 fF at ss_hot (gain deck, resonance sweep), against 191.8 and 195.2 fF on the schematic and 244 fF for
915 MHz; every corner picks code 0 (gain 16.8 dB at tt, 9.9 dB at ss_hot). For code 2 to be the best code at
ss_hot the drawing may add about 42 fF at code 0; it adds 90 fF: 49 fF of bank wiring (26 fF on the antenna
nets, 23 fF of island metal in series with the off units), 20 fF of core wiring (gate straps 14 fF, coupler
plates 6 fF), 15 fF of device junctions as drawn, and about 8 fF of double counting by the extraction.
We moved the switches back to 4.2 um a LSB (Q at ss_hot 95.6 or more at every code, extracted), removed the
centring unit and grouped each bit's cells on rows of their own: code 0 came down from 298.7 to 275.6 fF
at tt. What-ifs on the extracted netlist show that even a bank carrying only its unit plates and a core
with halved gate straps leave code 1 at ss_hot and ss_cold.
The attempts, each a run of the gain deck with its resonance sweep (code 0 / code 31, gain at the best code):

1. Switches back at 4.2 um a LSB and the centring unit removed, extracted: 279.4 / 350.0 fF and 15.9 dB at
   tt, 288.8 / 380.2 fF and 9.1 dB at ss_hot.
2. Neutraliser set from the extracted Cgd (W 4.8), extracted: 278.1 / 349.1 fF, 16.1 dB at tt.
3. Each bit on rows of its own, extracted: 275.6 / 346.3 fF, 16.8 dB at tt. Kept with 1 and 2.
4. Two 2.1 um switch fingers a cell with shared inner diffusion, extracted: 271.8 fF at tt, but Q 88.6 at
   code 31 at ss_hot. Not kept.
5. What-if, antenna wiring halved, island metal to a fifth and gate straps halved: 240.3 fF at tt (code 1)
   and 247.2 fF at ss_hot (code 0).
6. What-if, a bank carrying only its unit plates and minimal wiring, with halved gate straps: 232.7 fF at tt
   (code 4), 239.8 fF at ss_hot and ss_cold (code 1); with bits 2 to 4 as one MIM a side, code 2 with no
   margin.

We then cut the fixed capacitance in the plan (DR-29): one MIM a side for each bit of the bank, the core redrawn,
M1's units at W 4 and the detector's couplers at 0.1 pF. Code 0 now carries 218.9 fF at tt and 223.0 fF at
ss_hot, and every corner's search ends on its best code (next entries and the README).

Split switch fingers lose the bank's Q
--------------------------------------

Two 2.1 um fingers a cell with the inner diffusion shared took 3.8 fF off the bank at code 0 (tt), but the
narrow fingers fall in another model bin and Q at code 31 fell to 88.6 at ss_hot (bank_sweep, extracted;
row at least 90). We kept one 4.2 um finger a cell (Q 97.1).

Neutraliser above Cgd on the extracted core
-------------------------------------------

The drawn core adds 1.1 to 1.3 fF from each gate to the opposite drain and 0.6 to 0.7 fF to its own, so
the neutraliser set at 0.95 to 0.98 of Cgd on the schematic (W 5.1) reached 1.00 to 1.03 with the wiring
at tt and ff_hot, above Cgd. At W 4.8 the whole is 0.94 to 0.97 of Cgd over the corners (core_input deck with the
extracted wiring added); the stability row on the extracted core reads -115.7 to -117.2 dB.

Compact bank wiring leaves the resonator below the bank's range
---------------------------------------------------------------

We redrew the wiring of tune_bank to cut the capacitance across the antenna, keeping its cells, rows and
netlist. The row lines are at 0.4 um pitch, with each row's gate lines below its n lines. The antenna straps are
1.5 um and the risers 0.4 to 0.5 um, with the n risers on met4 off the row lines (0.88 ohm counted on ant_n,
budget 1.0). Each port sits on its strap, so no exit crosses the bias channel. Without the dummy units the bank
lost another 0.75 fF at code 0. The block is 92.0 x 78.9 um (was 92.0 x 95.4). Extracted, the bank at
code 0 fell from 78.8 to 72.8 fF at tt and from 85.5 to 79.3 fF at ss_hot (bank_sweep). The resonator at code 0
fell from 275.6 to 267.4 fF at tt and from 284.7 to 276.2 fF at ss_hot (gain deck, resonance sweep), against
about 237 fF for code 2 at ss_hot. Every corner still picks code 0 (gain 19.0 dB at tt, 11.7 dB at ss_hot). The
bank's Q at code 31 fell from 97.1 to 94.3 at ss_hot, because the switches' loss stayed while the lossless
capacitance went. With every wiring capacitor removed, the extracted bank's Q at code 31 is 86.1 at ss_hot, and
the schematic's is 90.4. A compact bank therefore needs wider switches to keep its Q row, and they add junction
capacitance at code 0. Turning the n units to the p units' orientation took another 1.8 fF off at code 0, but
lowered Q at code 31 to 87.9 at ss_hot, so we did not keep it.
The drawing was not merged: it leaves every row where it was, and it drops the dummy ring. Open: with DR-29.
These bank figures were read from ant_p's current alone (see the next entry).

Cascode nodes tied a unit at a time lose the input resistance
-------------------------------------------------------------

To cut the cascode node (15.5 fF a side to vss on one bus along the row, extracted) we gave each unit its own
cascode node and tied each neutraliser's gate to the node of the one unit beside it, with the other units'
middle diffusions left uncontacted. The input resistance row fell to 94.9 kohm at ss_cold (core_admittance,
extracted; row at least 100 kohm): a neutraliser on a single unit's node loads that node with its own
coupling and shifts its phase against the units whose Cgd it cancels. Tying each side's nodes together again
in the extracted netlist gave 175.7 kohm, and in pairs 162.0 kohm (neutraliser W 5). We kept the pairs, each neutraliser tied
under the row to the two units nearest it, the eleventh unit alone, with the neutraliser at W 4.7 so that with
the drawn ties it is 0.93 to 0.96 of Cgd of M1 over the corners. The gate straps went from 1.2 to 0.4 um
wide on met4, 3 um apart. The attempt, extracted core, against the drawing before it:

- core input capacitance 67.6 fF at tt and 69.8 fF at ss_hot (69.2 and 71.5; core_admittance);
- gp and gn 24.2 and 20.9 fF to vss (25 and 22), gp to gn 3.3 fF (about 4.5);
- cascode nodes 11.3 and 7.6 fF to vss a side (15.5 each), junction unchanged at 1.81 um2 a unit;
- resonator at code 0: 274.3 fF at tt and 283.4 fF at ss_hot (275.6 and 284.7; gain deck, resonance sweep);
- noise figure at ss_hot 11.65 dB at code 0 (12.12); what-ifs on that netlist: 4.56 dB with no wiring
  capacitors in core and bank, 4.65 dB with only the cascode nodes' (4.53 and 4.66 before);
- input resistance at least 144.9 kohm (ss_hot), stability -116.7 dB at ff_hot;
- on the schematic the noise row at ss_hot went from 4.45 to 4.48 dB (noise bench).

The core gave 1.3 fF of the 30 to 40 fF that DR-29 needs, and the cascode node's cost in noise hardly moved
(0.09 dB against 0.13 in the what-ifs): each pair's tie and the neutraliser gate on it carry most of what the
bus did. Halving the gate straps and risers needs the units in two rows. The drawing was not merged, since it
gains 1.3 fF and costs 0.03 dB of the schematic's noise margin.

Bank deck read one terminal only
--------------------------------

The bank_sweep deck took the bank's admittance from the current into ant_p alone, so the capacitance from
ant_n to ground, larger in the drawn bank because the n units' met3 plates sit on ant_n, counted only half as
much as it should. The deck now takes half the difference of both terminals' currents. On the extracted bank
the capacitance at code 0 reads 81.6 fF at tt and 88.3 fF at ss_hot (78.8 and 85.5 before), and Q at code 31
93.1 at ss_hot (97.1 before); the block's row (at least 90) still holds. The schematic's two sides differ too,
because the multi-finger switches' source and drain junctions differ in area: at ss_hot its capacitance at
code 0 reads 28.6 fF (27.6 before) and its worst Q 85.2 at code 31 (90.4 before), still above the plan's 80.
doc/corners.rst has the bank's tables from the corrected deck.

Single-plate bank: the attempts that missed the Q row or the goal
-----------------------------------------------------------------

We redrew tune_bank with one plate a side for each bit, each column mirrored about its switch, for at most
45 fF at code 0 at ss_hot with Q at code 31 at least 90 (bank_sweep, extracted, ss_hot). The switches stayed
at 4.2 um a LSB. The figures below are code 0 in fF and Q at code 31:

1. Top plates on the antenna, first drawing: 45.16, Q 88.88. The islands' met3 plates carry their
   capacitance to the substrate, which costs at code 0 and does nothing for the Q. Under each top plate the
   extraction also adds the met4-over-met3 overlap to the kit's plate capacitance. That adds about 4 % to every
   bit and to its switches' loss, about 3.8 of Q. Not kept.
2. Top plates on the islands, same drawing: 46.18, Q 89.75. The bottom plates' substrate capacitance now sits
   across the antenna, lossless.
3. Band devices' island strips dropped across the band's four tracks; raising them into the island's link
   instead took 0.9 fF off (45.01, Q 89.92).
4. Antenna risers as wide as the plates: Q 89.75 against 89.95 with 1.2 um and 90.02 with 0.6 um risers. The
   met3 under the fringe of the island's met4 plate adds to the plate capacitance.
5. Island link as wide as the plate (2.37 ohm counted on the largest bit's island against 3.05): 45.14, Q 89.99.
   Not kept.
6. Switch ends of 0.33 um: the drawn junctions were 14 % larger than the netlist's. At 0.29 um: 44.49, Q 90.02.

The kept drawing has 0.29 um switch ends, 0.6 um risers and 3 um straps: 44.74 fF, Q 90.17, with a margin
of 0.26 fF on the goal and 0.17 on the row. With the other orientation it gives 43.66 fF and Q 89.14. The
straps' extra width spends 0.25 fF of lossless capacitance on the Q. A switch of 4.3 um a LSB would give 43.89 fF
and Q 91.37 with top plates on the antenna, which needs a decision on the switch width.
We kept the committed drawing; the switch width stays at 4.2 um a LSB.

Search ends on code 16 at ss_cold with the bank at the bottom of its range
--------------------------------------------------------------------------

With the single-plate bank and the three drawn blocks extracted, the system bench at ss_cold ends on code 16,
13.5 dB below the best code (1), and the receive gain after the search is 9.6 dB. The schematic of the same
netlists ends on its best code, 13, with 0 dB of loss. tt, ss_hot and ff_hot end on their best codes (3, 1 and
5). We think vbest's creep while 30 codes are not taken (budget_vbest_drift), together with the kick at the
change from code 15 to code 16, gives the wrong take. The search log was not read, so this cause is inferred.
With M1 at W 4 and the core redrawn, the resonator's code 0 moved down to 225 fF at ss_hot, the best codes
moved up, and the search at ss_cold ends on code 6 with 0.14 dB of loss (system bench, extracted). A search
whose best code lies near the bottom of the range still leans on vbest holding through many codes, so
budget_vbest_drift stays open.

Core input capacitance above the goal after the redraw
------------------------------------------------------

We redrew lna_core to cut its input capacitance across the antenna, which DR-29 needs to bring the resonator
into the bank's range. The goal was 52 fF or less at tt (core_admittance, extracted). The redraw reached
57.8 fF at tt and 59.2 fF at ss_hot (69.2 and 71.5 before); with the old bank every corner still picked code 0. The steps,
each on the extracted core at tt (core_admittance):

1. Gate straps 0.4 um wide and 3 um apart (1.2 and 2 um before): 69.2 to 68.1 fF. Wider gaps lengthen the
   rises of the higher strap's units, so gate to ground rose as gate to gate fell.
2. Neutraliser diffusions at the rules' least length (0.265 um at the ends): 66.3 fF. Two fingers sharing the
   middle diffusion: 63.6 fF.
3. The gate plates dropping straight onto the straps' outer ends, the p strap nearer the row, and a 1 um
   antenna tab: 61.8 fF. Neighbours of one side joined in met1 and raised once a run: 61.5 fF.
4. Couplers as cap_mim_m3_2 with the met4 bottom plate on the gate: 59.8 fF. The antenna pins went from 11.5
   to 3.6 fF to ground a side; the gate took the met4 plate's 7.6 fF, which counts less behind the coupler. A
   stacked coupler (cap_mim_m3_1 under cap_mim_m3_2, gate on the shared met4) extracted worse as a test shape
   (10.5 fF on the antenna, 1.7 fF on the gate).
5. Straps 8 um apart: 59.2 fF (5 um: 59.5; 12 um: 59.4). Row pitch 2.3 um: 59.0 fF.
6. Four fingers of 1.22 um a neutraliser, the gate contacted under the middle of the fingers: 57.8 fF. The
   extracted junction on each gate went from 23.8 um2 at the start to 12.5 um2; Magic still counts a third of
   it twice, because a device whose source and drain are one net gets its own diffusion as ad and the net's
   whole area as as.

What is left (what-ifs on the final extracted netlist at tt): 10.3 fF through the gates' 54.0 fF to ground,
5.9 fF of neutraliser junction (1.8 fF of it counted twice), 1.8 fF on the antenna pins and 1.0 fF between the
gates. A femtofarad from one gate to ground counts about 0.19 fF across the antenna, one between the gates
0.78 fF. Of the gates' capacitance to ground, the couplers' met4 plates are 15.1 fF, the straps about 11 fF
and the 32 gate contacts with their rises about 20 fF; each contact keeps three licons for the 158.5 ohm gate
budget. The resonator at code 0 came down from 275.6 to 265.6 fF at tt and from 284.7 to 273.6 fF at ss_hot
(gain deck, resonance sweep), with gain at code 0 19.7 dB at tt and 12.4 dB at ss_hot. On the schematic the
noise figure is equal or lower at every corner (4.45 dB at ss_hot); stability reads -118.1 to -120.1 dB over
the corners (extracted). The plan's levers came next: the single-plate bank and M1 at W 4 (next entries).

Neutraliser fingers as nf lose their model bin
----------------------------------------------

The kit's nfet_01v8_lvt takes its bin from the instance's whole width, and with nf ngspice evaluates that bin
at the finger's width. A neutraliser of W 4.94 with nf=4 (1.235 um fingers) fell in the 3 to 5 um bin and
stopped ngspice at tt and ff_hot with a negative Pclm (core_input deck, schematic); at W 4.82 with nf=2 the
device read 0.878 to 0.932 of Cgd over the corners against 0.881 to 0.924 for two W 2.41 devices, the form in
which the extracted netlist carries it. We wrote each finger as an instance of its own, so that the schematic
and the extracted netlist carry the same devices.

Two rows of core units gain nothing
-----------------------------------

To halve the gate straps we drew the core's units in two rows, row B the mirror of row A with the sides
swapped (each column one unit of each side, so both sides' centroids fall on the array's middle), the straps
between the rows, each row's channel on its far side with met3 links between the channels beyond the row ends,
and the couplers beside the rows so that the straps run straight into their plates. DRC and LVS were clean.
The gates' capacitance to ground fell from 55.4 to 46.1 fF, but gate to gate rose from 1.15 to 2.5 fF: the
rises of one row's runs that cross the far strap end beside the other side's gate contacts of the other row,
whatever the gap between the straps (2.1 to 2.5 fF for gaps of 3 to 8 um and 1.6 to 3.6 um from row to
strap). The input capacitance came to 59.2 to 59.5 fF at tt against 59.0 fF for one row with the same
two-finger neutralisers (core_admittance, extracted), and the second channel and its links took the core's
pin gain from -0.41 to -0.87 dB. We kept one row.

M1 at W 4
---------

With the single-plate bank and the redrawn core, the resonator at code 0 still carried 231.7 fF at ss_hot
(gain deck, resonance sweep, extracted), against about 223 fF for two spare codes with L_A at +6 % (DR-27).
The noise bench on the schematic at ss_hot read 4.453 dB with M1 units of W 5, 4.452 dB with W 4, 4.474 dB
with W 3.5 and 4.486 dB with W 3, at the same current (11 units, 4.1 uA each): gm/ID falls only from 22.0 to
21.8 at 1.0 uA/um (L 0.15 table), while each unit's gate capacitance falls by a fifth. At W 4 the resonator's
code 0 came down by 7.4 fF on the schematic and to 225.4 fF at ss_hot extracted, and the noise figure at
ss_hot on the extracted blocks went from 4.70 to 4.64 dB. The replica of lna_bias and the detector's reference
stack follow the unit, and the mirror row holds (lna_bias SIGNOFF PASS). The neutralisers followed with three
fingers of 1.28 um: a first try of one W 3.7 device with nf=2 stopped ngspice at ff_hot with a negative Pclm.

Output tank below 915 MHz on the extracted core
-----------------------------------------------

The extracted core adds about 60 fF to each output node (drain wiring and the output lines), so with the tank
MIM of W 19.13 the output tank resonated at 876 MHz at tt and 829 MHz at ss_hot, and the core's gain at
915 MHz was 1.3 and 4.4 dB below its peak (gain deck with a frequency sweep of out over the gates,
extracted). A W 18.28 MIM puts the tank at 914 MHz at tt; at ss_hot it sits at 866 MHz and at ff_hot at
967 MHz, the plan's MIM spread. The extracted gain went from 26.1 to 27.9 dB at tt and from 21.1 to 24.0 dB
at ss_hot. A W 17.9 MIM (tank 1.5 % higher) moved 1.2 dB of gain from ff_hot to ss_hot and left the noise
figure at both within 0.01 dB, so we kept the tank centred at tt.

Floating detector gates drifted in the solver
---------------------------------------------

With 0.1 pF couplers the follower gates floated on about 106 fF, and the detector_droop deck at ngspice's default
reltol (1e-3) showed them drifting by 1.56 mV in 0.8 us at ss_cold while the devices on the gate carried 0.1 pA.
The same window gave -5.35 mV at a 2.5 ps step, -0.039 mV at reltol 1e-4 and -0.002 mV at 1e-5: the node
integrates the solver's charge error, not a leakage. The detector_droop and detector_transfer decks now run at
reltol 1e-5 (a droop run takes 107 s against 97 s). The drift of -7 mV (ss_cold) and +6 mV (ff_hot) recorded for
0.1 pF couplers in "Coupled detector gates: clipping and drift" came from reltol 1e-3. With an ideal reset
switch and a linear capacitor in place of the follower's gate the error vanishes, so it sits in the nonlinear
charge of the reset pairs and the followers; no change to those devices that keeps the detector's transfer
removed it at reltol 1e-3 (chgtol, method gear, the pair's drain junction, a single device, a held gate).

Release step of the detector's gate reset
-----------------------------------------

With 0.1 pF couplers, the reset pair's channel charge and the tone's current through the pair at the moment it
opens move the gates' DC level when the first clear ends. That step stands between the vbest that the clear
leaves and every later vdet. The attempts, each at the clear's end (detector_droop at reltol 1e-5, gate_p /
gate_n, schematic):

1. Stacked pair with a dummy of half its gate area on clear_b: -20.5 / -9.2 mV at ff_hot. The release charge
   drives the pair's mid node to -0.17 V (ff_hot) and -0.28 V (ss_cold), which then draws the gate through the
   upper device.
2. One nfet_01v8 (L 1) with the dummy: -7.7 / +8.9 mV at ff_hot and +2.8 / -4.7 mV at ss_cold, the sign set by
   the tone's phase at the cut; gate drift +1.6 mV over a search at ff_hot.
3. One nfet_g5v0d10v5 (L 1) with the dummy: -4.9 / +7.0 mV and +1.8 mV of drift at ff_hot.
4. Stacked pair with dummies on the gate and on the mid node: +1.7 / +10.3 mV at ff_hot, drift -2.7 mV.
5. Stacked pair, no dummy, the clear falling in about 3 ns: -24 mV at ff_hot, -15 mV at ss_cold, equal on both
   gates.
6. The same falling in about 10 ns: -7.9 mV at ff_hot and +7 mV at ss_cold, where the pair in weak inversion
   pumps the gate up on the tone's negative half-cycles.

We kept the stacked pair with the slow edge and moved the release inside the first clear: reset is clear and not
a delayed clear, so the gates are released 43 ns (ff_hot) to 132 ns (ss_cold) into the 300 ns clear and both
holds take code 0's level afterwards. Code 0 sampled again then reads 1.6 mV (ff_hot) and 0.2 mV (ss_cold) above
the vbest that the clear leaves, against -31 and -34 mV with the 1 pF couplers, whose reset pairs loaded the
resonator in the clear (0.21 V peak to peak on the antenna against 0.38 V after). The 1.6 mV is the capture
switches' charge when both open together. The gates settle 18 mV above vss at ss_cold and 4.6 mV below at ff_hot.
The detector decks had rst and take high from time 0, so the operating point held the delayed clear already low
and the gates were never reset; they now rise 1 ns after the start.

Comparator latch mismatch at ff_hot
-----------------------------------

At ff_hot the detector holds sit at 0.16 V and the comparator's offset was 7.89 mV sigma (comparator_offset, 20
seeds), against 3.41 at tt. Seed runs with mismatch on one device group gave 1.61 mV for the input pair, 3.56
for the latch PMOS, 6.58 for the latch NMOS, 1.14 for the crossbar and 0.16 for the resets: with 1.1 V across the
pair's gate and source, dp and dn fill in a fraction of a nanosecond and the latch's own mismatch reaches the
input almost unscaled. The decision at ss_cold (limit 5 ns, 4.69 ns as built, worst at a 0.5 V common mode)
bounds every change:

1. Latch devices at 3 to 6 times the area: 5.00 to 5.08 mV, 5.97 to 6.91 ns.
2. Tail W 4 instead of 16: 4.73 mV, 6.16 ns; with attempt 1, 3.18 mV, 8.09 ns and 4 wrong decisions.
3. Latch NMOS lvt W 6: 6.90 mV, 5.37 ns.
4. Latch NMOS on nfet_01v8, W 2 L 0.15: 6.07 mV, 4.86 ns; at W 4 L 0.3, 5.57 mV and 5.74 ns.
5. Attempt 4 with the output inverters skewed low (N 1.5, P 0.5 um): 6.28 mV, 4.71 ns. Kept.
6. Attempt 5 with the latch NMOS at W 3 L 0.2, or with 100 or 250 ohm in the tail, or a tail of W 8 or 12:
   5.44 to 7.85 mV, 4.80 to 5.16 ns, none better within the spread of 20 seeds at a safe time.

The loss of DR-24 at ff_hot falls from 3.52 to 2.80 dB; the pair alone (1.5 mV) is above the 1.34 mV that the
budget allows there.

Reference pin headroom against noise
------------------------------------

The reference pin sits 73 mV below vdd at ss_cold (bias_mirror deck). Shortening the lift resistor lowers the pin
and M1's Vds by the same amount: L 63 instead of 84 gives 161 mV of headroom and 4.469 dB at ss_hot on the noise
bench (schematic), L 55 gives 195 mV and 4.494 dB, against 4.438 dB as built. M1 stays 142 mV above its
saturation voltage at ss_cold at L 55 and the mirror error stays under 3 %. Not kept: the noise row was not to
get worse.

Held latch metastable in the decision deck
------------------------------------------

The comparator_decision deck's clk-low instance has no input edge, and for some latch sizes the operating point
left its SR latch at q = qb = 0.63 V, so the deck read 804 nA of supply with clk low for a comparator that leaks
0.09 nA. A nodeset on its q breaks the symmetry.

Island resistance of the single-plate bank: Q with the counted resistance short of the row
------------------------------------------------------------------------------------------

The layout script counts the wire, cut and contact resistance from each bit's plate to its switch. The
extraction carries capacitance only, so we put the counts into the extracted bank as series resistors by
hand. The goal was Q 90 or more at code 31 at ss_hot with the counts in, and 45 fF or less at code 0
(bank_sweep, ss_hot, extracted). The drawing we started from counted 3.05 to 18.35 ohm an island and gave
Q 75.24 with every island's count in (80.95 with bit 4's alone). The steps below give code 0 in fF and Q
at code 31 with the counts in, all at ss_hot:

1. Island bars over the switch's own halves, met2 to met4 with cut arrays, 0.6 um clear of the middle:
   46.22, 83.15. The sheets couple each island to the gate fingers and to the other island's li. With
   1.5 um clearance: 45.33, 81.77. Not kept.
2. Bars 1.3 um tall outwards from the switch, four via1 a strip and three rows of via2 and via3: 45.03,
   80.79. With 2 um antenna straps: 44.77, 80.66.
3. Switches of 4.3 um a LSB: 45.20, 82.54. Straps of 1 um: 44.95, 82.41. The straps' substrate
   capacitance is lossless in the extraction, so narrowing them lowers Q by about 0.15 for each 0.26 fF.
4. A met1 bar under the met2 bar, joining every strip, with a via1 array: 45.46, 83.50. This is over the
   goal with the top plates on the islands.
5. Top plates on the antenna: 43.94, 82.37 from the drawing of step 3. This costs 0.96 of Q before the
   counts but saves 1.0 fF, and with the counts the two orientations are even. With the met1 bar and
   2 um bars: 44.42, 84.61. With 2.6 um bars: 44.62, 84.94, not kept.
6. Strips contacted along the whole finger, so twice the mcons: 50.34, 86.11. Each p strip then runs
   beside the n strips over the whole finger. Not kept. Contacts starting 0.06 um past the middle
   instead of 0.1 give six a half strip: 44.44, 85.08. This is the kept drawing.
7. A link as wide as two links: 45.09, 85.14 at step 5. The link's met3 over the band's met2 tracks
   costs more than it gains. Not kept.

The switches' mcons at the kit's high-end 23 ohm set a floor. With only the contacts and met1 strips
counted, the kept drawing reads 88.09. Q 90 with the counts in therefore needs more contacts on the
switches without the p and n strips running side by side (for example, fingers split into two rows with
their own strips). Another route is a switch wider than 4.3 um a LSB. We kept the drawing of step 6:
44.44 fF, Q 91.26 without the counts and 85.08 with them.

Cascode node wiring in the channel misses the noise row at ss_hot
-----------------------------------------------------------------

With the cascode nodes dp and dn as 0.3 um met2 buses in the channel below the input row (order dp, vss, dn,
vcas, out_p, out_n), each node carried 15.0 fF to vss, 1.9 and 5.2 fF to vcas and 5.2 and 7.5 fF to the
outputs (extracted core). The noise bench on the extracted blocks read 4.620 dB at ss_hot against 4.5;
without those capacitors 4.456 dB (what-if on the extracted netlist). The ext node lines show where it was:
per node 5.8 fF on the 72 um bus, 4.0 fF (dp) and 7.3 fF (dn) on the met1 strips, since dn's strips ran past
the dp and vss buses, 4.1 fF on the neutraliser gates' poly, and to vcas the vcas bus beside dn. The
capacitance is nearly all fringe (about 40 aF/um an edge on every metal), so a higher metal or a wider pitch
gives little; only shorter wire does.

We moved both nodes out of the channel onto 0.14 um met2 buses across the row itself: one over the units'
middle contacts, so that its units need no strip, the other 1.4 um above it, with a 0.14 um vss shield between
them tied at every source strip. The row now sits directly on the channel (vss, vcas, out_p, out_n). The
upper bus couples about 0.2 fF more to both gates than the lower one, which put the p neutraliser at 0.986 of
Cgd at ff_hot and the n one at 0.900 at ss_cold, so the buses swap tracks in the middle of the row (dn down
on met2 through a gap in the shield, dp over it on met3). Extracted core, before and after:

- dp to vss, vcas and outputs 15.0, 1.9 and 5.2 fF to 12.5, 0.3 and 2.5 fF; dn 15.0, 5.2 and 7.5 fF to
  11.6, 0.3 and 2.4 fF; dp to dn 0.95 to 0.87 fF;
- noise bench 4.620 to 4.556 dB at ss_hot, 3.846 to 3.804 dB at tt, 4.463 to 4.413 dB at ff_hot;
- input resistance at least 145.8 kohm at ss_hot (147.4 before; core_admittance, extracted), stability
  -125.91 dB at ff_hot (stability bench, extracted);
- neutraliser with the drawn wiring 0.917 to 0.969 of Cgd (p) and 0.918 to 0.970 (n), 0.915 to 0.971 before
  (core_input deck on the schematic at the four corners, plus the extracted ties);
- gate capacitance to vss unchanged (24.95 and 28.37 fF).

The row is still missed by 0.056 dB. What is left of the cascode nodes' wiring costs 0.11 dB (4.445 dB with
every wiring capacitor of dp and dn removed, what-if on the extracted netlist). Of it, about 2.4 fF a node is
the neutraliser fingers' own gate area and channel edges, which Magic counts on the gate node, and about 5 fF
is the bus, which must span the row while the units of both sides alternate along it.

Search ends on code 31 once the system bench resolves the detector
------------------------------------------------------------------

The system bench ran at 50 ps. At 15 ps with a charge tolerance of 1e-16, the settings of the step study, the
search ended on code 31 at ss_hot (tuning loss 17.22 dB, receive gain 7.53 dB after the search; `signoff sim
signoff/maeboostlna.toml system --corner ss_hot --samples 0`, extracted blocks) and at tt (the same deck outside
signoff), where the 50 ps bench ended on code 7 (0.17 dB) and code 9. The levels saved from the 15 ps runs show
two causes:

- The held best did not hold. At every code not taken, vbest moved 12 to 14 % of the way towards vdet, at
  both steps: the pair's gate capacitance, about 50 fF against the 0.75 pF holds, carried charge from one hold
  to the other at each of the two swaps of a code. From code 7 to code 27 vbest rose from 0.382 to 0.426 V at
  ss_hot, within a few millivolts of the far codes.
- The followers' floating gates drifted. Their charge, measured as the gates' mean level less the antenna's
  common mode, stayed within 4 mV at 50 ps but fell by 16 mV over codes 17 to 31 at 15 ps (18 mV at tt), and
  by 15 mV with reltol 1e-4. The far codes' vdet fell with it, although their tone fell.

The held best's lead over codes 28 to 31 at their first compare was -0.33, -1.95, -2.04 and -2.29 mV at
ss_hot, so every one of them was taken. The bench now runs at 15 ps and prints that lead for the last four
codes, and the smallest lead over the codes after the final take.

We mended both causes:

- The held best no longer moves. The detector's two holds are now equal, hold_a and hold_b, each on one
  comparator input for the whole search, and the logic keeps a pointer to the hold that carries the best. Each
  code is sampled into the other hold and compared once, and a take flips the pointer; nothing is copied. The
  crossbar and the swap are gone. Two floating 0.75 pF holds 100 mV apart now move by under 1.1 uV a compare
  (comparator_decision at ss_cold and ff_hot), against 12 to 16 mV at every code not taken before. The
  comparator's offset now favours the best and the new code in turn, so the search still ends within one
  offset of the largest level, without the kept fraction k of the swap.
- The followers' gates keep their charge in the bench. The drift was the Newton error that ngspice's default
  vntol (1 uV) leaves on a floating node at each time point, which reltol 1e-4 hardly touches. On the new
  search at ss_hot and 15 ps the leads of the last codes fell by 4.5 mV over the search with the default, and
  stayed within 0.4 mV of flat with vntol 1e-9; reltol 1e-4 on top moved them by under 0.15 mV at 25 % more
  time. The system bench sets vntol 1e-9 (5 % more time). The detector_droop deck at reltol 1e-5 puts the
  circuit's own gate drift at -0.28 to -0.80 mV over a search.

A reading of the new search by a reviewer who had no part in it found that a hold released 60 ns after the
bank changes all five bits keeps the bank's kick, 6 to 9 mV on the strong side at tt and ss_cold (code_kick
deck), and a taken code would keep that level as the best. Released 80, 100 and 140 ns after the change the
same sample read +1.6, +2.1 and +1.4 mV at tt and +0.4, +2.9 and +2.4 mV at ss_cold (scratch variants of the
deck, against a sample 700 ns later). The logic now changes the code one cycle before the sample line rises,
6 cycles a code, so the hold is released 80 ns after the change; code_kick with that timing reads +0.26 to
+1.42 mV over the four corners, on the weak side. The same reading found that the bench rejected a search
ending on code 0 when code 0's own compare was not a take, which is now counted as the clear's take. At
100 ns a code the bench's tone lay 1.1 MHz below 915 MHz at 15 ps; at 120 ns it lies 0.19 MHz below.

With these changes the system bench at 15 ps (`signoff sim signoff/maeboostlna.toml system`, extracted blocks)
ends on the gain bench's best code at every corner: code 8 at tt, 6 at ss_cold, 6 at ss_hot and 12 at ff_hot,
0.00 dB of tuning loss, and 0.00 to 0.02 dB (code 8 or 9) in the four mismatch samples. The receive gain after
the search is 27.82, 26.38, 24.33 and 24.93 dB. The held best leads every later code by 0.75 (tt), 1.23
(ss_cold), 2.19 (ss_hot) and 1.62 mV (ff_hot) at least, and the last four codes by 42 to 71 mV.

Comparator offset from 20 seeds is a draw
-----------------------------------------

The comparator's offset over the deck's 20 seeds read 3.30, 2.85, 3.22 and 6.28 mV sigma with the crossbar and
5.64, 3.30, 4.40 and 10.91 mV without it, although on equal draws (the crossbar moved to the end of the old
netlist, so that the pair and the latch get the new netlist's draws) the crossbar costs offset: 6.31 against
5.64 mV at tt and 11.14 against 10.91 mV at ff_hot. Any change to the netlist moves the draws that land on the
pair and the latch, and 20 seeds move by about half a sigma with them; at ff_hot one seed also sat at the deck's
20 mV search limit. The deck now runs 80 seeds within 40 mV and counts the seeds at the limit: 4.56, 3.11, 3.74
and 9.21 mV sigma at tt, ss_cold, ss_hot and ff_hot, none at the limit (schematic).
