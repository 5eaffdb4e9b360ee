# maeboostlna

maeboostlna is a 915 MHz receive LNA on SKY130 for an energy-harvesting sensor node whose high-Q loop antenna
also feeds the harvester's rectifier. An inductively degenerated LNA spends the antenna's passive voltage boost
on a 50 ohm power match. This one does not match: its input is purely capacitive and sits inside the
antenna-rectifier resonator (the optimally mismatched interface), so the boost of about 25 dB reaches the core
gates. A 5-bit MIM bank keeps that resonator on 915 MHz. At power-up a search steps the bank through every
code while the transmitter injects a tone, a peak detector and a StrongARM comparator compare each code's level
with the best so far, and the logic keeps the best code.

```
  bench antenna                                        bench load 40 nH, Q 10, to vdd
  V_emf -- R_A -- 124 nH --+-- ant_p --1 pF-- gp --M1p--M2p-- out_p --+
                           |                                          +-- next stage 10 k
  bench rectifier          +-- ant_n --1 pF-- gn --M1n--M2n-- out_n --+
  120 fF || 50 k ----------+     |          ^ vgb, 590 k ladders  ^ vcas
  transmitter tone --------+     |          lna_bias <-- iref (bench)
                                 +-- tune_bank <-- code[4:0] <----------------------+
                                 +-- peak_det --vdet, vbest--> strongarm --q--> tune_search
                                        ^ enable, reset, take    ^ clock, swap     (SystemVerilog)
```

| Block | File | Function |
|---|---|---|
| lna_core | spice/lna_core.spice | cascoded differential common-source core, 1 pF MIM couplers, 590 k gate ladders, neutralising capacitors, output tank capacitors |
| lna_bias | spice/lna_bias.spice | cascoded lvt replica mirror (1:11 to M1) giving vgb, and vcas |
| tune_bank | spice/tune_bank.spice | 5-bit binary MIM bank across the antenna, floating NMOS switches, off islands held at vdd |
| peak_det | spice/peak_det.spice | PMOS valley followers with their gates on the antenna terminals; vdet and vbest sample the valley node |
| strongarm | spice/strongarm.spice | StrongARM comparator with an input crossbar and an SR latch |
| maeboostlna | spice/maeboostlna.spice | top level: the five blocks, kit buffers between the logic and the blocks, kit clock gate |
| tune_search | rtl/tune_search.sv | the search, run in ngspice through d_cosim with Icarus |

## Results

All figures are from the schematic (no block is drawn yet), at the locked corners (tt 1.2 V 27 C; ss_cold
ss 1.1 V 0 C; ss_hot ss 1.1 V 70 C; ff_hot ff 1.3 V 70 C; passives at their matching extremes), R_A 20 ohm
unless stated. Each comes from `signoff sim signoff/maeboostlna.toml BENCH` over all corners, and `signoff run`
in `.ci/run` on a clean clone gave the same figures (its spec check took 19 minutes on 8 cores).

| Row (specification limit) | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain, EMF to output, at least 20 dB (stretch 26) | 28.52 | 26.27 | 24.29 | 25.99 | gain |
| Passive boost, EMF to gates, at least 22 dB | 25.55 | 25.45 | 25.38 | 25.69 | gain |
| Best bank code | 13 | 9 | 9 | 19 | gain |
| Noise figure, at most 4.5 dB (stretch 3.5) | 3.65 | 3.39 | 4.43 | 4.08 | noise |
| Receive power at 1.2 V, at most 120 uW | 117.1 | | | | power |
| Ringing growth 50 to 200 ns, R_A 10 ohm, at most -20 dB | -129.0 | -130.3 | -132.2 | -128.6 | stability |
| Tuning loss of the search, at most 1 dB | 0.00 | 0.00 | 0.00 | 0.00 | system |
| Tuning loss, 4 fixed-seed mismatch samples at tt, at most 1 dB | 0.00 to 0.38 | | | | system |
| Receive gain after the search, at least 20 dB | 28.46 | 26.17 | 24.13 | 25.93 | system |

The gain stretch row (26 dB) is missed at ss_hot and ff_hot, and the noise stretch row (3.5 dB) at every corner
but ss_cold. Stretch rows gate nothing. The model, the drawn core, the logic's flow and the datasheet are not
built yet; signoff/pending lists them with every other open item.

![Gain against bank code](doc/gain_codes.png)

The plot is made by `make plots` (scripts/plot_gain_codes.py) from the gain bench's run logs (schematic, all corners).

## Set-up and commands

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice, Icarus
Verilog and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; a
run that ends `SIGNOFF OPEN` has every open item listed in signoff/pending.

On a fresh machine:

    apt-get update && apt-get install -y make patch && python3 -m pip install -r requirements.txt && make system

runs the whole circuit at the typical corner: the search on transistors with the logic in d_cosim, then the
receive transient and the tuning loss.

    apt-get update && apt-get install -y make patch && python3 -m pip install -r requirements.txt && make test

runs the tests (pytest), then `signoff run` on each configuration in signoff/. `.ci/run` does the same on a
clean clone and prints signoff/pending. Every package that the specification
names (numpy, scipy, matplotlib, pytest) is served, so none stands in.

While designing, one bench at one corner runs with `signoff sim signoff/maeboostlna.toml BENCH --corner tt`,
and a block deck with `python3 scripts/run_block.py benches/blocks/NAME.sp --corner tt`. `make gmid` writes the
gm/ID tables that the device sizes cite.

## Files

| Folder | Contents |
|---|---|
| spice/ | the blocks and the top level |
| rtl/ | the search logic |
| benches/ | the signed-off benches, the bench parts, and block decks in benches/blocks (run outside CI) |
| measurement/ | the Python that reads ngspice output and computes figures |
| scripts/ | gm/ID tables, the block deck runner |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, the Icarus bench, planted faults (tests/faults) and decks (tests/cases) |
| doc/ | the design review and the design failures |
