Corners and crossings
=====================

Every figure here is from the schematic. Most were run before the DR-29 changes: with M1's units at W 5,
the neutraliser at W 5.1 in one finger, the couplers as cap_mim_m3_1 with the met3 plate on the antenna, the
output tank MIM at W 19.13, the bank's centring unit, the detector's 1 pF couplers and the lvt comparator
latch. The bank's tables are on the single-plate bank. The detector and comparator sections are from the
search with alternating holds (DR-38), with the 0.1 pF couplers and the comparator without its crossbar; the
crossings' detector and comparator rows are from the earlier detector and comparator. The crossing of the neutraliser at ff, 1.3 V, 70 C with
res and cap high is given again for the final core in signoff/pending (crossing_neutraliser). The README has the final receive
rows, extracted and schematic. The receive rows come from
``signoff sim signoff/maeboostlna.toml BENCH --corner NAME --samples 0``. The block decks in benches/blocks run
with ``python3 scripts/run_block.py benches/blocks/NAME.sp --corner NAME``, or with ``--crossing
process,vdd,temp,res,cap`` for a corner outside the locked set. The locked corners are tt (1.2 V, 27 C),
ss_cold (ss, 1.1 V, 0 C, passives high), ss_hot (ss, 1.1 V, 70 C, passives high) and ff_hot (ff, 1.3 V,
70 C, passives low).

Receive path at the locked corners
----------------------------------

.. list-table::
   :header-rows: 1

   * - Row (specification limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Bench
   * - Gain, at least 20 dB
     - 28.61
     - 26.48
     - 24.54
     - 25.84
     - gain
   * - Passive boost, at least 22 dB
     - 25.65
     - 25.59
     - 25.54
     - 25.66
     - gain
   * - Best bank code
     - 13
     - 9
     - 9
     - 19
     - gain
   * - Noise figure, at most 4.5 dB
     - 3.61
     - 3.35
     - 4.35
     - 4.11
     - noise
   * - Receive power at 1.2 V, at most 120 uW
     - 114.88
     -
     -
     -
     - power
   * - Ringing growth, R_A 10 ohm, at most -20 dB
     - -127.3
     - -127.3
     - -129.0
     - -128.0
     - stability

With 10 fF from each gate to vss and 1 fF from each gate to its own drain added, a check case that is not part
of the product, the noise figure is 3.67 dB at tt, 3.39 at ss_cold, 4.41 at ss_hot and 4.14 at ff_hot
(noise_contributions deck with ``--param gate_parasitic=10f --param gate_drain_parasitic=1f``). Without them the
same deck reads 4.36 dB at ss_hot, 0.01 dB above the noise bench. Bank switches twice as wide gave 4.25 dB at
ss_hot in the check case, but broke the search (see the design failures).

Shares of F - 1 at the best code (noise_contributions deck, no added parasitics):

=======  =========  =====  =====  =======  =======  =============  =====  =======
Corner   Rectifier  M1     Load   Cascode  Ladders  Bank switches  Trunk  NF (dB)
=======  =========  =====  =====  =======  =======  =============  =====  =======
tt       0.526      0.372  0.150  0.068    0.113    0.043          0.027  3.62
ss_cold  0.479      0.325  0.118  0.054    0.111    0.050          0.024  3.35
ss_hot   0.602      0.522  0.232  0.124    0.137    0.080          0.031  4.36
ff_hot   0.602      0.462  0.219  0.098    0.118    0.039          0.031  4.10
=======  =========  =====  =====  =======  =======  =============  =====  =======

The rectifier's share is (R_A^2 + (omega L_A)^2) / (R_A R_rect) scaled by its temperature, so it is 0.526 at 27 C
and 0.602 at 70 C whatever the design does.

Bias and core (bias_current and core_input decks):

=======  ========================  ===========  ===================  =========  ========  =================
Corner   M1 against 11 x iref (%)  M1 Vds (mV)  M1 Vds - Vdsat (mV)  vcas (mV)  vgb (mV)  Neutraliser / Cgd
=======  ========================  ===========  ===================  =========  ========  =================
tt       +0.63                     276          219                  915        566       0.954
ss_cold  -0.59                     300          247                  1005       627       0.943
ss_hot   -0.30                     303          236                  967        575       0.953
ff_hot   +2.58                     253          190                  810        494       0.977
=======  ========================  ===========  ===================  =========  ========  =================

The reference pin sits 17 mV above vcas, so at ss_cold the reference source keeps 4.1 uA with 78 mV across it.

Detector
--------

Each hold's level against the tone's peak amplitude on each terminal (detector_transfer deck, the levels sampled
in turn into hold_b and hold_a as the search does). The slope is the rise of the level from 1 dB below the
200 mV level to it, per dB. "Hold error" is hold_a less hold_b at equal 200 mV levels, sampled one code apart,
as the comparator sees them: about 5 % of the step from what a hold held before stays in its next sample, so
it follows the order of the samples, not the hold.

=======  ========  =========  =========  =========  =============  ===============  ==============
Corner   100 mV    150 mV     178 mV     200 mV     Slope (mV/dB)  Hold error (mV)  Supply on (uA)
=======  ========  =========  =========  =========  =============  ===============  ==============
tt       332.9     313.3      297.8      284.5      13.26          -1.73            5.94
ss_cold  484.7     464.9      447.9      432.2      15.52          -2.90            6.20
ss_hot   392.7     375.0      360.9      348.2      12.51          -1.76            8.23
ff_hot   174.7     161.7      151.7      143.3      8.34           -0.70            6.27
=======  ========  =========  =========  =========  =============  ===============  ==============

Levels in mV. The same deck with the rectifier's returns at -0.1 V and +0.1 V (``--param antenna_dc=-0.1`` and
``0.1``) at ss_cold and ff_hot gave the same figures to 0.1 mV with the detector before the holds were made
equal partners, because the followers' gates are coupled through 0.1 pF and their DC level is set at the first
clear; that case has not been run again.

Capture switches (capture_switch deck, 50 mV steps up and down inside a 60 ns window, ``--param level=V``).
R x C_hold is the 63 % time of the step; both switches give the same figures:

=======  =========  ===========  ============  =====================
Corner   Level (V)  Rising (ns)  Falling (ns)  Left after 60 ns (mV)
=======  =========  ===========  ============  =====================
ff_hot   0.1        4.05         3.54          -0.05
ff_hot   0.2        4.11         3.59          -0.01
tt       0.3        5.30         4.68          -0.04
tt       0.4        5.62         4.89          0.03
ss_hot   0.35       7.48         6.51          -0.03
ss_hot   0.45       9.52         7.74          0.13
ss_cold  0.3        6.78         5.99          -0.05
ss_cold  0.45       10.4         7.97          0.16
ss_cold  0.5        17.7         11.5          2.3
=======  =========  ===========  ============  =====================

The ss_hot and ff_hot rows were run again on the detector with equal holds and read the same; the tt and ss_cold
rows come from the detector before. At ss_cold, 0.5 V is the level of the farthest codes only.

Detector load and current (detector_load deck): 3.86, 3.68, 4.19 and 4.23 fF on the resonator when on and 3.31,
3.36, 3.45 and 3.57 fF off, at tt, ss_cold, ss_hot and ff_hot; 5.88, 6.12, 8.16 and 6.23 uA on, and 53 pA,
11 pA, 95 pA and 5.7 nA off. Over a 4.2 us search the held level moves by 0.0014 to 0.0058 mV and the follower
gates by -0.80 (tt), -0.57 (ss_cold), -0.60 (ss_hot) and -0.28 mV (ff_hot); code 0 sampled again into hold_b
reads 0.14 to 0.54 mV stronger than the clear's hold_a (detector_droop deck, reltol 1e-5).

A code change kicks the antenna's common mode through the switches' channel charge and the off islands'
pull-ups. The code_kick deck reads code 16's sample after code 15 against a second sample one code later, with
the search's timing (the hold released 80 ns after the change): +0.85 mV at tt, +0.26 at ss_cold, +0.54 at ss_hot
and +1.42 at ff_hot, on the weak side. Released 60 ns after the change, as the search did before its settle
cycle, the same sample read -7.2, -9.2, -8.3 and -1.7 mV, on the strong side.

Comparator
----------

=======  ============================  ===============  ===============  ========================  ========================
Corner   Offset sigma, 80 seeds (mV)   Common mode (V)  Decision errors  Worst decision time (ns)  Supply with clk low (nA)
=======  ============================  ===============  ===============  ========================  ========================
tt       4.56 (mean -0.88)             0.285            not run          not run                   not run
ss_cold  3.11 (mean -0.37)             0.432            0 of 24          3.67                      0.09
ss_hot   3.74 (mean -0.65)             0.348            not run          not run                   not run
ff_hot   9.21 (mean -1.54)             0.143            0 of 24          1.06                      1682
=======  ============================  ===============  ===============  ========================  ========================

Offset from the comparator_offset deck at each corner's 200 mV level, no seed at the search's +-40 mV limits;
decisions, time and idle current from the comparator_decision deck. Over seeds 1 to 20 the same netlist reads
5.64, 3.30, 4.40 and 10.91 mV, so 20 seeds move by about half a sigma with the draws. Two floating 0.75 pF holds
100 mV apart move by under 1.1 uV a compare over 24 compares and keep 1.0001 (ss_cold) and 0.9999 (ff_hot) of
their gap (comparator_decision). During a compare at ff_hot both holds rise by about 136 mV together and come
back when the comparator resets.

Bank
----

Differential capacitance (fF) and Q at 915 MHz at every code (bank_sweep deck, both terminals' currents, on
the schematic with one plate a side for each bit). The worst Q is 90.3, at code 31 at ss_hot (85.2 with the
unit arrays). The plates are binary at the kit's nominal capacitance, but their edge growth follows the cap
corner, so the step from code 15 to code 16 is 0.99 LSB at ss_cold and ss_hot and 1.90 LSB at ff_hot, against
1.4 and 1.5 LSB with the unit arrays (1.43 LSB at tt in both, from the switches' off capacitance).

====  =====  =========  ========  ========  ====  =========  ========  ========
Code  C tt   C ss_cold  C ss_hot  C ff_hot  Q tt  Q ss_cold  Q ss_hot  Q ff_hot
====  =====  =========  ========  ========  ====  =========  ========  ========
0     26.0   28.6       28.3      23.7      1455  1100       1135      1691
1     28.8   32.2       31.9      25.9      693   453        398       952
2     32.0   36.0       35.7      28.6      480   324        268       646
3     34.8   39.6       39.3      30.8      385   253        209       535
4     38.4   43.4       43.1      34.1      331   229        186       433
5     41.3   47.0       46.7      36.3      295   201        163       395
6     44.5   50.8       50.5      39.0      269   185        149       358
7     47.3   54.4       54.1      41.1      250   170        137       337
8     51.4   58.3       58.1      45.2      239   169        135       307
9     54.2   61.9       61.7      47.4      227   159        127       295
10    57.4   65.7       65.5      50.0      218   153        122       282
11    60.2   69.3       69.0      52.2      210   146        116       274
12    63.9   73.1       72.9      55.5      204   144        115       262
13    66.7   76.7       76.5      57.7      198   139        111       257
14    69.9   80.5       80.3      60.4      193   136        108       250
15    72.7   84.1       83.9      62.6      188   132        105       245
16    77.2   87.7       87.6      67.7      189   137        108       237
17    80.1   91.3       91.1      69.8      185   133        105       234
18    83.3   95.1       95.0      72.5      182   131        103       230
19    86.1   98.7       98.5      74.7      179   128        101       227
20    89.7   102.5      102.4     78.0      177   127        101       223
21    92.5   106.1      106.0     80.2      174   125        99        221
22    95.8   109.9      109.8     82.9      172   123        98        218
23    98.6   113.5      113.4     85.1      170   121        96        216
24    102.7  117.4      117.4     89.1      170   122        97        213
25    105.5  121.0      120.9     91.3      168   120        95        211
26    108.7  124.8      124.7     94.0      166   119        94        209
27    111.5  128.4      128.3     96.1      165   118        93        208
28    115.1  132.2      132.2     99.5      164   118        93        206
29    118.0  135.8      135.8     101.7     162   116        92        205
30    121.2  139.6      139.6     104.3     161   116        91        203
31    124.0  143.2      143.2     106.5     160   114        90        202
====  =====  =========  ========  ========  ====  =========  ========  ========

Against differential swing at ss_cold (bank_swing deck, transient, 0.1 to 0.8 V peak differential, on the
schematic with one plate a side for each bit), capacitance and Q stay flat. At code 0 the loss is below what the
transient resolves.

=====  ===============  ===============  ==========  ==========
Code   C at 0.1 V (fF)  C at 0.8 V (fF)  Q at 0.1 V  Q at 0.8 V
=====  ===============  ===============  ==========  ==========
0      27.68            27.73            over 10^3   over 10^3
16     87.02            87.04            147         147
31     143.16           143.16           116         116
=====  ===============  ===============  ==========  ==========

A code change kicks the antenna's common mode through the switches' channel charge. The code_kick deck at ss_cold
reads the first sample of code 16 after code 15 9.4 mV below the second, with an 18.1 mV step between the two
codes (schematic, one plate a side for each bit); with the unit arrays the same deck reads 4.7 mV and 30.2 mV.

Crossings
---------

Each block deck once at the crossings that the supply and temperature ranges allow. X1 is slow and cold
(ss, 1.1 V, 0 C), X2 fast and hot at low supply (ff, 1.1 V, 70 C), X3 fast and cold at high supply (ff, 1.3 V,
0 C), X4 slow transistors with low passives (ss, 1.1 V, 70 C, res and cap low) and X5 fast transistors with high
passives (ff, 1.3 V, 70 C, res and cap high). X1 to X3 have nominal passives.

.. list-table::
   :header-rows: 1

   * - Figure (deck)
     - X1
     - X2
     - X3
     - X4
     - X5
   * - Noise figure, dB (noise_contributions)
     - 3.35
     - 4.16
     - 3.17
     - 4.37
     - 4.10
   * - Gain at the best code, dB (noise_contributions)
     - 29.18
     - 27.43
     - 29.40
     - 25.49
     - 24.93
   * - Best code (noise_contributions)
     - 12
     - 13
     - 13
     - 18
     - 10
   * - Ringing growth, R_A 10 ohm, dB (ring_kick)
     -
     - -126.9
     -
     -
     - -123.2
   * - M1 against 11 x iref, % (bias_current)
     - -0.34
     - +1.11
     - +2.11
     - +0.14
     - +1.98
   * - M1 Vds, mV (bias_current)
     - 263
     - 289
     - 288
     - 224
     - 339
   * - Neutraliser / Cgd (core_input)
     - 0.935
     - 0.995
     - 0.970
     - 0.916
     - 1.018
   * - Output tank error, % (core_tank)
     - -0.11
     - -0.07
     - -0.04
     - +6.22
     - -5.68
   * - Bank worst Q (bank_sweep, both terminals, one plate a side for each bit)
     - 132
     - 135
     - 222
     - 121
     - 151
   * - Bank capacitance, codes 0 and 31, fF (bank_sweep, both terminals, one plate a side for each bit)
     - 27.7, 124.0
     - 25.0, 124.0
     - 24.4, 124.0
     - 26.4, 106.5
     - 25.2, 143.2
   * - Detector level at 200 mV, mV (detector_transfer)
     - 433
     - 154
     - 222
     - 347
     - 161
   * - Detector slope, mV/dB (detector_transfer)
     - 14.8
     - 9.3
     - 13.1
     - 12.7
     - 9.3
   * - Capture R x C at 0.45 V, rising, ns (capture_switch)
     - 8.6
     - 7.0
     - 5.5
     - 6.3
     - 7.4
   * - Comparator decision errors (comparator_decision)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Comparator worst decision time, ns (comparator_decision)
     - 4.69
     - 1.29
     - 0.86
     - 2.50
     - 0.89

Every block works at every crossing. One design rule is missed: at X5 the neutraliser is 1.018 of Cgd of M1,
because the high resistor corner lifts M1's Vds to 339 mV and its Cgd falls. The ring_kick deck, which is the
stability bench in block form, still reads -123.2 dB there.
