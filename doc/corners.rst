Corners and crossings
=====================

Every figure here is from the schematic, run before the bank's centring unit was removed and before the
neutraliser was set to W 4.82 in two fingers from the extracted core (it was W 5.1 in one finger here), and
before the couplers became cap_mim_m3_2 with the bottom plate on the gate, so the best codes sit three codes
lower than on the final netlists; the bank's tables are on the final netlist. The README has the final receive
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

vdet against the tone's peak amplitude on each terminal (detector_transfer deck). The slope is the rise of vdet
from the level 1 dB below to the 200 mV level, per dB. "vbest - vdet" is the take error at 200 mV, and "Memory"
is the difference between the first and the second sample of the same level, one code apart.

=======  =======  =====  ===  =====  ===  =====  ===  =====  =============  ===============  ===========
Corner   A1 (mV)  vdet   A2   vdet   A3   vdet   A4   vdet   Slope (mV/dB)  vbest-vdet (mV)  Memory (mV)
=======  =======  =====  ===  =====  ===  =====  ===  =====  =============  ===============  ===========
tt       100      358.5  151  322.6  179  305.9  201  292.7  13.2           0.96             1.30       
ss_cold  100      502.8  149  469.8  177  449.4  199  434.3  15.1           1.21             2.29       
ss_hot   101      409.2  152  378.9  181  362.8  203  350.0  12.8           0.68             1.50       
ff_hot   100      204.5  153  177.2  182  165.5  204  156.3  9.1            0.97             0.63       
=======  =======  =====  ===  =====  ===  =====  ===  =====  =============  ===============  ===========

The same deck with the rectifier's returns at -0.1 V and +0.1 V (``--param antenna_dc=-0.1`` and ``0.1``) at
ss_cold and ff_hot gives the same figures to 0.1 mV, because the followers' gates are coupled through 1 pF and
their DC level is set at the first clear.

Capture switches (capture_switch deck, 50 mV steps up and down inside a 60 ns window, ``--param level=V``).
R x C_hold is the 63 % time of the step:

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

Both switches give the same figures. At ss_cold, 0.5 V is the level of the farthest codes only (vdet at 100 mV
of tone is 0.503 V).

Detector current (detector_load deck): 6.29 uA on at tt, 6.30 at ss_cold, 8.33 at ss_hot and 6.93 at ff_hot;
off, 42 pA at tt and 4.7 nA at ff_hot. Held vbest moves by 0.004 to 0.015 mV over a 6.4 us search and the
follower gates by -0.15 to -0.67 mV (detector_droop deck, all four corners).

Comparator
----------

=======  ===========================  ===============  ===============  ========================  ========================
Corner   Offset sigma, 20 seeds (mV)  Common mode (V)  Decision errors  Worst decision time (ns)  Supply with clk low (nA)
=======  ===========================  ===============  ===============  ========================  ========================
tt       3.40                         0.293            0 of 24          1.40                      15.8
ss_cold  2.90                         0.434            0 of 24          4.69                      0.18
ss_hot   3.26                         0.350            0 of 24          2.50                      14.5
ff_hot   7.99                         0.156            0 of 24          0.89                      1681
=======  ===========================  ===============  ===============  ========================  ========================

Offset from the comparator_offset deck at each corner's vdet at 200 mV of tone; decisions, time and idle current
from the comparator_decision deck. At ss_cold a 0.6 V common mode gives 16.7 mV sigma with many seeds at the
search limits, so the comparator does not work there.

Bank
----

Differential capacitance (fF) and Q at 915 MHz at every code (bank_sweep deck, both terminals' currents, on
the final netlist without the centring unit). The worst Q is 85.2, at code 31 at ss_hot. The
switches' source and drain junctions differ in area, so the two terminals differ, and the deck's earlier
reading from ant_p's current alone gave 96 there with the centring unit.

====  =====  =========  ========  ========  ====  =========  ========  ========
Code  C tt   C ss_cold  C ss_hot  C ff_hot  Q tt  Q ss_cold  Q ss_hot  Q ff_hot
====  =====  =========  ========  ========  ====  =========  ========  ========
0     26.0   28.9       28.6      23.4      1455  1087       1121      1715
1     28.8   32.5       32.2      25.6      693   454        399       954
2     32.0   36.5       36.2      28.1      480   315        261       663
3     34.8   40.1       39.8      30.3      385   249        205       545
4     38.4   44.6       44.3      33.2      331   217        175       460
5     41.3   48.2       47.9      35.4      295   192        155       414
6     44.5   52.2       51.9      37.9      269   177        142       375
7     47.3   55.7       55.5      40.1      250   164        132       351
8     51.4   60.8       60.5      43.3      239   158        126       330
9     54.2   64.3       64.1      45.5      227   150        120       315
10    57.4   68.3       68.1      48.0      218   144        115       300
11    60.2   71.9       71.7      50.2      210   139        111       290
12    63.9   76.4       76.2      53.1      204   136        108       280
13    66.7   80.0       79.8      55.2      198   131        105       272
14    69.9   84.0       83.8      57.8      193   129        102       265
15    72.7   87.5       87.4      59.9      188   125        100       259
16    77.2   93.1       92.9      63.6      189   126        100       257
17    80.1   96.6       96.5      65.8      185   124        98        253
18    83.3   100.7      100.5     68.3      182   122        96        248
19    86.1   104.2      104.1     70.5      179   120        95        244
20    89.7   108.7      108.6     73.3      177   119        94        240
21    92.5   112.3      112.2     75.5      174   117        93        237
22    95.8   116.3      116.2     78.0      172   116        92        233
23    98.6   119.9      119.8     80.2      170   114        90        231
24    102.7  124.9      124.8     83.5      170   114        90        229
25    105.5  128.5      128.4     85.7      168   113        89        227
26    108.7  132.5      132.4     88.2      166   112        88        224
27    111.5  136.0      136.0     90.4      165   111        88        222
28    115.1  140.5      140.5     93.2      164   110        87        220
29    118.0  144.1      144.1     95.4      162   109        86        219
30    121.2  148.1      148.1     97.9      161   109        86        217
31    124.0  151.7      151.7     100.1     160   108        85        215
====  =====  =========  ========  ========  ====  =========  ========  ========

Against differential swing at ss_cold (bank_swing deck, transient, 0.1 to 0.8 V peak differential, with the
centring unit), capacitance and Q stay flat. At code 0 the loss is below what the transient resolves.

=====  ===============  ===============  ==========  ==========
Code   C at 0.1 V (fF)  C at 0.8 V (fF)  Q at 0.1 V  Q at 0.8 V
=====  ===============  ===============  ==========  ==========
0      40.24            40.29            over 10^3   over 10^3
16     103.48           103.50           152         152
31     161.46           161.46           117         117
=====  ===============  ===============  ==========  ==========

A code change kicks the antenna's common mode through the switches' channel charge. The code_kick deck at ss_cold
reads the first sample of code 16 after code 15 6.9 mV below the second (a 16.9 mV step between the two codes).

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
   * - Bank worst Q (bank_sweep, both terminals, no centring unit)
     - 132
     - 135
     - 222
     - 129
     - 142
   * - Bank capacitance, codes 0 and 31, fF (bank_sweep, both terminals, no centring unit)
     - 27.7, 124.0
     - 25.0, 124.0
     - 24.4, 124.0
     - 26.0, 100.1
     - 25.5, 151.7
   * - vdet at 200 mV, mV (detector_transfer)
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
