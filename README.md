# maeboostlna

maeboostlna is a 915 MHz receive LNA on SKY130 for an energy-harvesting sensor node whose high-Q loop antenna
also feeds the harvester's rectifier. An inductively degenerated LNA spends the antenna's passive voltage boost
on a 50 ohm power match. This one does not match: its input is purely capacitive and sits inside the
antenna-rectifier resonator (the optimally mismatched interface), so the boost of about 25 dB reaches the core
gates (25.4 dB at every corner, extracted). A 5-bit MIM bank keeps that resonator on 915 MHz. At power-up a
search steps the bank through every code while the transmitter injects a tone. A peak detector samples each
code's level into whichever of its two holds does not carry the best so far, a StrongARM comparator compares
the two holds, and the logic keeps the best code and which hold carries it.

```
  bench antenna                                        bench load 40 nH, Q 10, to vdd
  V_emf -- R_A -- 124 nH --+-- ant_p --1 pF-- gp --M1p--M2p-- out_p --+
                           |                                          +-- next stage 10 k
  bench rectifier          +-- ant_n --1 pF-- gn --M1n--M2n-- out_n --+
  120 fF || 50 k ----------+     |          ^ vgb, 590 k ladders  ^ vcas
  transmitter tone --------+     |          lna_bias <-- iref 4.1 uA (bench)
                                 +-- tune_bank <-- code[4:0] <----------------------+
                                 +-0.1 pF- peak_det -hold_a, hold_b-> strongarm --q--> tune_search
                                        ^ enable, sample_a, sample_b ^ clock         (SystemVerilog)
```

| Block | File | Function |
|---|---|---|
| lna_core | spice/lna_core.spice | cascoded differential common-source core, 1 pF MIM couplers, 590 k gate ladders, neutralising capacitors, output tank capacitors |
| lna_bias | spice/lna_bias.spice | cascoded lvt replica mirror (1:11 to M1) giving vgb, and vcas lifted above it by the reference current |
| tune_bank | spice/tune_bank.spice | 5-bit binary MIM bank across the antenna, one plate a side for each bit, floating NMOS switches, off islands held at vdd |
| peak_det | spice/peak_det.spice | PMOS valley followers coupled to the antenna through 0.1 pF, gates reset early in the first clear; two equal holds, hold_a and hold_b, sample the valley node through switches and 5.3 k resistors |
| strongarm | spice/strongarm.spice | StrongARM comparator (lvt PMOS pair on hold_a and hold_b, regular-vt latch NMOS) with an SR latch |
| maeboostlna | spice/maeboostlna.spice | top level: the five blocks, kit buffers between the logic and the blocks, kit clock gate |
| tune_search | rtl/tune_search.sv | the search, run in ngspice through d_cosim with Icarus: each code sampled into the hold that does not carry the best, one compare, a pointer to the best hold that flips on a take |
| layout | layout/draw_core.py | one gdstk script that draws lna_core, lna_bias and tune_bank from their netlists |

## Results

lna_core, lna_bias and tune_bank are drawn by one gdstk script and pass DRC (Magic and the kit's KLayout deck),
LVS and extraction in their own configurations. With their extracted netlists (capacitance only) in the top
level, the search ends on the gain bench's best code at every corner and in every mismatch sample but one,
which ends on the next code up (0.02 dB), and every transistor row is met except the noise figure at ss_hot,
4.56 dB against 4.5 dB. The held best never moves until a better code replaces it: the detector's two holds
are equal, each on one comparator input, and the logic samples each code into the hold that does not carry
the best (DR-38). The bank has one MIM a side for each bit, the core is drawn for a small capacitance across the
antenna, and M1's units are W 4, so the resonator's code 0 carries 219 fF at tt and 223 fF at ss_hot against
244 fF for 915 MHz (DR-29). doc/design_review.rst and doc/failures.rst give the analysis and the attempts, and
signoff/pending lists every open item with its figure.

Extracted figures come from `signoff run signoff/maeboostlna.toml` with the three drawn blocks extracted
(peak_det, strongarm and the kit cells stay schematics, so signoff's own table labels every row "on the
schematic"). Schematic figures come from `signoff sim signoff/maeboostlna.toml BENCH --schematic` on the same
netlists. Corners: tt 1.2 V 27 C; ss_cold ss 1.1 V 0 C; ss_hot ss 1.1 V 70 C; ff_hot ff 1.3 V 70 C; passives at
their matching extremes. R_A is 20 ohm unless stated.

| Row (specification limit) | View | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Gain, EMF to output, at least 20 dB (stretch 26) | extracted | 28.07 | 26.49 | 24.47 | 25.28 | gain |
| | schematic | 27.63 | 28.94 | 27.00 | 23.49 | gain |
| Passive boost, EMF to gates, at least 22 dB | extracted | 25.41 | 25.41 | 25.38 | 25.45 | gain |
| | schematic | 25.66 | 25.46 | 25.38 | 25.69 | gain |
| Best bank code | extracted | 8 | 6 | 6 | 12 | gain |
| | schematic | 18 | 15 | 15 | 22 | gain |
| Noise figure, at most 4.5 dB (stretch 3.5) | extracted | 3.82 | 3.48 | 4.56 | 4.38 | noise |
| | schematic | 3.66 | 3.43 | 4.44 | 4.14 | noise |
| Receive power at 1.2 V, at most 120 uW | extracted | 114.80 | | | | power |
| Ringing growth 50 to 200 ns, R_A 10 ohm, at most -20 dB | extracted | -126.2 | -127.3 | -128.9 | -125.9 | stability |
| | schematic | -133.7 | -135.1 | -136.9 | -133.0 | stability |
| Tuning loss of the search, at most 1 dB (final code) | extracted | 0.00 (8) | 0.00 (6) | 0.00 (6) | 0.00 (12) | system |
| Tuning loss, 4 fixed-seed mismatch samples at tt, at most 1 dB | extracted | 0.00 to 0.02 (8 or 9) | | | | system |
| Receive gain after the search, at least 20 dB | extracted | 27.82 | 26.38 | 24.33 | 24.93 | system |
| Held best's least lead over the codes after it, mV | extracted | 0.75 | 1.23 | 2.19 | 1.62 | system |

The output tank is centred at tt on the extracted core, so on the schematic it sits about 4 % high and the
schematic's gain differs from the extracted gain by more than the wiring alone. On the schematic the system
bench at tt (`signoff sim signoff/maeboostlna.toml system --corner tt --samples 0 --schematic`) ends on code 18,
the gain bench's best code, with 0.00 dB of tuning loss and 27.47 dB of receive gain after the search. The
system rows come from `signoff sim signoff/maeboostlna.toml system` on the extracted blocks (15 ps step), where
each run took 14 to 15 minutes of analysis with eight at once on 8 cores. The same bench at 7.5 ps outside
signoff ended on the same codes at tt and ss_hot, with the last four codes' leads within 0.2 mV and the receive
gain within 0.02 dB. The logic bench and its reset test pass (0 failures, 0 unknown outputs), and the planted
logic faults (the pointer not flipped on a take, the compare one cycle early) are caught.

| Drawn block | Size | Own row (block deck, worst corner, extracted) | Planted fault |
|---|---|---|---|
| lna_core | 108.1 x 74.4 um | input resistance 147.4 kohm, at least 100 (core_admittance, ss_cold) | ladder via left out (lvs); neutralisers on their own side (input resistance 30.0 kohm) |
| lna_bias | 89.0 x 61.8 um | mirror error 2.78 %, at most 5 (bias_mirror, ff_hot) | |
| tune_bank | 41.0 x 38.8 um | Q at code 31 91.3, at least 90 (bank_sweep, ss_hot); 85.1 with the counted island resistance | |

`signoff run signoff/lna_core.toml`, `lna_bias.toml` and `tune_bank.toml` each end SIGNOFF PASS: zero DRC errors
in Magic and the kit's KLayout deck, an LVS match, and the block's own row met at every corner on its extracted
netlist. The wire and via resistance of the antenna, gate and bank nets is counted by the layout script (0.06 ohm
on each core antenna net, 0.13 ohm effective on each of the bank's) and held by a test within the 1 ohm trunk
budget; no run simulates it. With the counted resistance from each bit's plates to its switch put into the
extracted bank by hand, the bank's Q at code 31 at ss_hot is 85.1 (DR-33, open).

![Gain against bank code](doc/gain_codes.png)

The plot is made by `make plots` (scripts/plot_gain_codes.py) from the gain bench's run logs at every corner,
extracted and schematic.

![Drawn core](doc/lna_core.png)

The picture of lna_core is made by `make layout-picture` from the drawn GDS.

The block decks outside CI (detector transfer, bank capacitance and Q, the crossings) are recorded in
doc/corners.rst, on the schematic.

## Interface conditions

- The reference current enters the iref pin, which sits at vcas plus 17 mV: 0.93 V at tt and 1.027 V at
  ss_cold, 73 mV below vdd (bias_mirror deck, schematic). That is too little for a real current source; the
  headroom is open (DR-26).
- The detector's followers are coupled to the antenna through 0.1 pF and reset early in the first clear, so the
  antenna's DC level from the harvester does not move the detector's levels (detector_transfer deck with the
  rectifier's returns at -0.1 and +0.1 V, schematic).
- The search needs a 50 MHz clock and the transmitter's tone for 32 x 6 cycles after a 16-cycle clear
  (4.19 us from reset); the receive gain is read 0.3 us after done.

## Set-up and commands

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice, Icarus
Verilog, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; a
run that ends `SIGNOFF OPEN` has every open item listed in signoff/pending.

On a fresh machine:

    apt-get update && apt-get install -y make patch && python3 -m pip install -r requirements.txt && make system

draws the core and runs the whole circuit at the typical corner: the search on transistors with the logic in
d_cosim, then the receive transient and the tuning loss.

    apt-get update && apt-get install -y make patch && python3 -m pip install -r requirements.txt && make test

draws the core (`make layout`, build/gds), runs the tests (pytest), then `signoff run` on each configuration
in signoff/: maeboostlna.toml for the specification's rows, and lna_core.toml, lna_bias.toml and tune_bank.toml
for the drawn blocks' DRC, LVS, extraction and own rows. `.ci/run` does the same on a clean clone and prints
signoff/pending. Every package that the specification names (numpy, scipy, matplotlib, pytest) is served, so
none stands in; gdstk draws the layout.

While designing, one bench at one corner runs with `signoff sim signoff/maeboostlna.toml BENCH --corner tt`,
and a block deck with `python3 scripts/run_block.py benches/blocks/NAME.sp --corner tt` (or `--crossing
ss,1.1,0,high,high` for a corner outside the locked set). `signoff extract signoff/BLOCK.toml BLOCK` checks a
drawn block in seconds. `make gmid` writes the gm/ID tables that the device sizes cite, and `make system-steps`
runs the system bench at tt at 7.5, 15, 25, 30 and 50 ps outside signoff, each step with its own tone and a
charge tolerance of 1e-16 (about an hour, one run at a time).

## Files

| Folder | Contents |
|---|---|
| spice/ | the blocks and the top level |
| layout/ | the gdstk script that draws lna_core, lna_bias and tune_bank |
| rtl/ | the search logic |
| benches/ | the signed-off benches, the bench parts, and block decks in benches/blocks (run outside CI) |
| measurement/ | the Python that reads ngspice output and computes figures |
| scripts/ | gm/ID tables, the block deck runner |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, the Icarus bench, planted faults (tests/faults: logic, circuit/, layout/) and decks (tests/cases) |
| doc/ | the design review, the design failures, the corners and crossings, and the plots |
