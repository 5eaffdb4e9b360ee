Corners and crossings
=====================

Every figure here is from the schematic (no block is drawn yet). The receive rows come from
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
     - 28.71
     - 26.66
     - 24.76
     - 25.99
     - gain
   * - Passive boost, at least 22 dB
     - 25.76
     - 25.77
     - 25.75
     - 25.80
     - gain
   * - Best bank code
     - 10
     - 5
     - 5
     - 16
     - gain
   * - Noise figure, at most 4.5 dB
     - 3.54
     - 3.25
     - 4.21
     - 4.03
     - noise
   * - Receive power at 1.2 V, at most 120 uW
     - 114.88
     -
     -
     -
     - power
   * - Ringing growth, R_A 10 ohm, at most -20 dB
     - -122.5
     - -120.9
     - -121.8
     - -124.3
     - stability

With 10 fF from each gate to vss and 1 fF from each gate to its own drain added, a check case that is not part
of the product, the noise figure is 3.58 dB at tt, 3.28 at ss_cold, 4.25 (4.248) at ss_hot and 4.07 at ff_hot
(noise_contributions deck with ``--param gate_parasitic=10f --param gate_drain_parasitic=1f``). Without them the
same deck reads 4.218 dB at ss_hot, 0.01 dB above the noise bench.

Shares of F - 1 at the best code (noise_contributions deck, no added parasitics):

=======  =========  =====  =====  =======  =======  =============  =====  =======
Corner   Rectifier  M1     Load   Cascode  Ladders  Bank switches  Trunk  NF (dB)
=======  =========  =====  =====  =======  =======  =============  =====  =======
tt       0.526      0.361  0.146  0.066    0.113    0.020          0.027  3.54
ss_cold  0.479      0.313  0.113  0.052    0.111    0.021          0.024  3.25
ss_hot   0.602      0.501  0.221  0.119    0.136    0.031          0.031  4.22
ff_hot   0.602      0.445  0.211  0.095    0.118    0.019          0.031  4.02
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

Differential capacitance (fF) and Q at 915 MHz at every code (bank_sweep deck). The worst Q is 199, at code 31 at
ss_hot.

====  =====  =========  ========  ========  ====  =========  ========  ========
Code  C tt   C ss_cold  C ss_hot  C ff_hot  Q tt  Q ss_cold  Q ss_hot  Q ff_hot
====  =====  =========  ========  ========  ====  =========  ========  ========
0     50.4   57.6       57.1      44.2      1210  906        934       1529    
1     52.9   60.7       60.2      46.1      988   714        682       1289    
2     55.5   64.1       63.6      48.1      857   610        560       1130    
3     58.0   67.2       66.8      49.9      757   531        474       1011    
4     60.9   70.9       70.4      52.2      710   494        433       944     
5     63.3   74.0       73.6      54.0      649   449        387       870     
6     66.0   77.4       77.0      56.1      606   418        358       813     
7     68.4   80.5       80.2      57.9      567   390        330       765     
8     71.5   84.4       84.1      60.4      573   390        327       769     
9     74.0   87.6       87.2      62.2      541   368        307       729     
10    76.6   91.0       90.6      64.2      518   353        292       697     
11    79.1   94.1       93.8      66.1      495   337        278       668     
12    82.0   97.8       97.5      68.3      485   330        271       652     
13    84.4   100.9      100.6     70.2      467   317        261       629     
14    87.1   104.3      104.0     72.2      453   309        253       609     
15    89.5   107.4      107.2     74.1      439   299        244       591     
16    92.9   111.6      111.4     76.7      479   321        258       644     
17    95.3   114.7      114.5     78.6      463   311        249       624     
18    98.0   118.1      117.9     80.6      452   304        243       607     
19    100.4  121.3      121.1     82.5      439   296        237       591     
20    103.3  124.9      124.7     84.7      434   292        234       582     
21    105.8  128.1      127.9     86.5      423   285        228       568     
22    108.4  131.4      131.3     88.6      415   280        224       557     
23    110.9  134.6      134.5     90.4      406   274        219       545     
24    114.0  138.5      138.4     92.9      411   277        220       551     
25    116.4  141.6      141.5     94.7      403   271        216       540     
26    119.1  145.0      144.9     96.8      397   268        213       531     
27    121.5  148.2      148.1     98.6      390   263        209       521     
28    124.4  151.8      151.8     100.8     388   262        208       517     
29    126.9  154.9      154.9     102.7     381   258        205       509     
30    129.5  158.3      158.3     104.7     376   255        202       502     
31    132.0  161.5      161.5     106.6     371   251        199       495     
====  =====  =========  ========  ========  ====  =========  ========  ========

Against differential swing (bank_swing deck, transient, 0.1 to 0.8 V peak differential), capacitance and Q stay
flat at every corner. At code 0 the loss is below what the transient resolves.

=======  ====  ===============  ===============  ==========  ==========
Corner   Code  C at 0.1 V (fF)  C at 0.8 V (fF)  Q at 0.1 V  Q at 0.8 V
=======  ====  ===============  ===============  ==========  ==========
tt       0     50.42            50.45            over 10^4   over 10^4
tt       16    92.90            92.91            580         579
tt       31    131.99           131.99           365         365
ss_cold  0     57.56            57.61            over 10^4   over 10^4
ss_cold  16    111.61           111.63           359         359
ss_cold  31    161.48           161.48           240         240
ss_hot   0     57.07            57.10            over 10^4   over 10^4
ss_hot   16    111.37           111.39           273         273
ss_hot   31    161.47           161.47           187         187
ff_hot   0     44.18            44.18            over 10^4   over 10^4
ff_hot   16    76.71            76.71            843         833
ff_hot   31    106.58           106.58           508         508
=======  ====  ===============  ===============  ==========  ==========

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
     - 3.25
     - 4.05
     - 3.11
     - 4.26
     - 4.00
   * - Gain at the best code, dB (noise_contributions)
     - 29.38
     - 27.63
     - 29.55
     - 25.69
     - 25.11
   * - Best code (noise_contributions)
     - 9
     - 10
     - 10
     - 15
     - 7
   * - Ringing growth, R_A 10 ohm, dB (ring_kick)
     -
     - -122.1
     -
     -
     - -117.9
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
   * - Bank worst Q (bank_sweep)
     - 310
     - 311
     - 505
     - 308
     - 323
   * - Bank capacitance, codes 0 and 31, fF (bank_sweep)
     - 52.6, 132.0
     - 49.4, 132.0
     - 48.6, 132.0
     - 47.2, 106.6
     - 53.1, 161.5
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
stability bench in block form, still reads -117.9 dB there.
