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
