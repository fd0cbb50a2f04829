# SEMPER-GAIN

SEMPER-GAIN is a hard macro for the receive path of a 2.4 GHz radio on IHP SG13G2: a continuously
variable-gain LNA for 2.1 to 2.5 GHz, running from 1.08 to 1.32 V over -40 to 85 C. The gain is set
by a gain-control transistor (GCT) in series with an rsil resistor across the second stage, between
two cap_cmim capacitors. Its channel resistance shunts the stage and detunes the interstage node, so
a 5-bit code moves the gain over more than 20 dB, falling at every step down to code 0. A string
DAC drives the GCT gate from a span referenced to the GCT's own threshold, and at code 31 the gate
takes a fixed level near 0.13 V. A mirror bias generator with a 4-bit trim feeds every stage
through replicas of its devices and makes vcas, the cascode gates' level. A SystemVerilog sequencer
wakes the macro at the lowest gain and ramps it to the requested code one step a clock cycle.

The RF core (the three stages, the GCT branch and the supply decoupling), the DAC and the bias
generator are drawn by hand placement from the kit's KLayout PCells, and every row of the whole
circuit runs on their extracted netlists. Stage 1's degeneration coil returns to a pin of its own,
VSSIN, and a package fixture with pads, the kit's ESD diodes and bond wires carries rows of its
own.

```
            Lg (coil)                 Ld1 (coil)                Ld2 (coil)
 RFIN ──────┤├── lna_input_stage ─────┬────── lna_gain_stage ───┬───── lna_output_buffer ── RFOUT (50 ohm)
                 (cascode, Ls coil)   │       (CS + GCT branch) │       (source follower)
                                      │            ▲ vctrl
 CLK32, EN, CODE_REQ ─► lna_sequencer ─► CODE[4:0] ─► lna_dac (string + Miller buffer + GCT replica)
                              └─► PD ─► lna_bias ◄─ IREF, TRIM[3:0] ─► stage and DAC bias currents, vcas
```

## Results

From the clean-clone `bash .ci/run` of commit e8624af (5373 s on 8 cores, shared at first with
two single-bench runs), on the extracted blocks, worst of the five corners and, for the trim row,
of 30 mismatch samples at each. Every row of the specification and every project row is met,
every planted fault is caught, and every configuration ends SIGNOFF PASS. doc/datasheet.rst gives
every row at every corner, the packaged rows, the model, the wake curves and the layout, and says
how signoff labels these runs.

| row | limit | tt | worst |
|---|---|---|---|
| S21 at code 31, lowest over 2.1 to 2.5 GHz | at least 11 dB | 15.93 dB | 13.88 dB (ff_hot) |
| control range at 2.3 GHz | at least 20 dB | 26.45 dB | 23.05 dB (ff_hot) |
| noise figure at code 31, highest over the band | at most 5.0 dB | 3.18 dB | 4.19 dB (ss_hot) |
| S11 over the band, every code | at most -8 dB | -11.93 dB | -9.27 dB (ss_hot) |
| supply current after trim, 30 samples a corner | 8.075 to 8.925 mA | | 8.423 to 8.580 mA |
| power-down current, VDD and IREF pin | at most 10 uA | | 2.71 uA (ff_hot) |
| packaged S21 at code 31 (project row) | at least 11 dB | 15.39 dB | 13.55 dB (ff_hot) |
| packaged S11, every code (project row) | at most -8 dB | -11.07 dB | -9.44 dB (ff_hot) |
| static code-0 gain less the envelope's highest window in the hold (project row) | at least 0 dB | 0.117 dB | 0.034 dB (ff_cold) |
| 0.1 dB less the envelope's rise over the code-31 gain through the ramp (project row) | at least 0 dB | 0.082 dB | 0.052 dB (ss_cold) |
| model against the transistors, S21 at 2.3 GHz, every code | at most 1 dB | 0.013 dB | 0.017 dB (ss_cold) |
| model NF against the noise bench, 2.1, 2.3 and 2.5 GHz (project row) | at most 0.2 dB | 0.0003 dB | 0.0031 dB (ff_hot) |
| IIP3 at code 31 (stretch) | at least -12 dBm | -17.9 dBm | missed |

In the same run the planted faults are caught: the bias generator's power-down switches on the
wrong polarity, in its schematic and layout alike (9594 uA in power-down at ff_hot against
10 uA), the DAC feedback divider's upper unit at a tenth of its length (the model's range falls
to 10.51 dB at ff_hot against 20 dB), the model solving S21 from Y rather than its transpose (a
gap of 98.8 to 105.2 dB to the transistors against 1 dB), and the sequencer's hold counter one
cycle short (302 failed checks). In the drawn blocks' own configurations, the core's replica bar
drawn onto the cascode's node and a trim leg's unit drawn onto its neighbour's tracks fail LVS.

## Extraction against the schematic

The whole circuit's S21 at code 31 (lowest over 2.1 to 2.5 GHz, sparam bench) and NF at code 31
(highest over the band, noise bench) with the three drawn blocks extracted, against the same
benches on their schematics. The extracted column is the clean-clone CI run of commit e8624af,
which printed the same figures as that of commit 6bff540. The schematic column is `signoff sim
signoff/semper_gain.toml sparam noise --corner C --schematic` at each corner on commit fba53bc,
whose circuits are those of both.

| corner | S21 extracted | S21 schematic | difference | NF extracted | NF schematic | difference |
|---|---|---|---|---|---|---|
| tt | 15.93 dB | 17.56 dB | -1.63 dB | 3.18 dB | 2.94 dB | +0.24 dB |
| ss_hot | 14.65 dB | 16.46 dB | -1.81 dB | 4.19 dB | 3.86 dB | +0.33 dB |
| ss_cold | 17.65 dB | 19.47 dB | -1.82 dB | 2.73 dB | 2.53 dB | +0.20 dB |
| ff_hot | 13.88 dB | 15.31 dB | -1.43 dB | 3.67 dB | 3.39 dB | +0.27 dB |
| ff_cold | 16.59 dB | 18.01 dB | -1.42 dB | 2.35 dB | 2.19 dB | +0.16 dB |

NF loses under 0.5 dB at every corner, as planned. S21 loses 1.42 to 1.82 dB against the plan's
1 dB, where the netlist-driven strip of the first release lost 2.2 to 2.7 dB. Most of what is
left sits on M3's gate, where the bottom plates of Cf1 and Cc hold about 70 fF to the substrate.
Three attempts are recorded in doc/notes/lna_core_layout.md, and signoff/pending keeps the
figure.

## The model and the logic bench

model/semper_gain_model.sv composes the macro from block two-ports: the core with its coils as a
four-port with the GCT off, the GCT channel's two-port against its gate voltage, and vctrl against
code from the DAC. tools/model_bench.py runs those blocks at the corner it is given through
signoff, from plain decks under bench/ (model_core, model_noise, model_gct, model_wake and
model_transistors), writes the model's parameter file, runs the model in Icarus and holds it to
the transistors: S21 and the worst S11 at every code, NF against the noise bench at 2.1, 2.3 and
2.5 GHz, and, in the bench model_wake, the supply current and the wake delay against the wake
bench (`make sim BENCH=model CORNER=tt`). A slip planted in the model's own code, S21 solved
from Y rather than its transpose, fails model_agreement. The logic bench (tools/logic_bench.sh,
`make logic`) runs the sequencer and the model through a self-checking testbench and a reset
test, on the RTL and on a Yosys netlist of the sequencer, with the tt parameter table
model/semper_gain_model_tt.txt. `make model-params` refreshes that table, and row model_table
holds a fresh tt run within 1 % of it. The flow bench runs the same two benches on the flow's
routed netlist.

## The drawn blocks

Three short KLayout scripts draw the blocks by hand placement: every device group at coordinates
chosen for it and every net a wire drawn by name, with only the sizes read from the netlists.
layout/draw.py holds the drawing helpers that they share (the kit's PCells at given coordinates,
transistor rows with their gate bars and straps, via stacks, the GDS and the LEF abstract), and
nothing in it places or routes. `make layout` writes build/layout/BLOCK.gds and BLOCK.lef, and
`make layout-png` the pictures under doc/.

| block | script | size (um) | what the drawing holds | note |
|---|---|---|---|---|
| lna_core | layout/lna_core.py | 862 by 116 | MIMs hung from one line under the rail, M1/M2, M3/M4 and the sink as stacks with one middle bar, replicas at the end of each stack past a dummy, the GCT beside M3 over the gap between Cf1 and Cf2 with Cf1's top plate on cha, RF nets as short wires to the plates, decoupling at the supply entry | doc/notes/lna_core_layout.md |
| lna_bias | layout/lna_bias.py | 332 by 83 | self-cascode mirrors as common-centroid pieces with dummy units at both ends, the trim legs beside the master's halves, each device's pieces joined on its own tracks | doc/notes/lna_bias_layout.md |
| lna_dac | layout/lna_dac.py | 354 by 105 | the string as a row of columns with a dummy bar at each end, the switch tree under its taps, the amplifier's pair N-P-P-N and its mirrors common-centroid with dummies, vlevel's 10 pF as two plates | doc/notes/lna_dac_layout.md |

Each block has a configuration of kind analog (signoff/lna_core.toml, lna_dac.toml, lna_bias.toml)
with DRC on the kit's whole KLayout deck, LVS, extraction, its LEF abstract read by signoff's lef
check, and one locked row on the block alone. Each has its layout key in signoff/semper_gain.toml,
where the whole circuit runs on Magic's netlists of the three blocks with their parallel fingers
merged (tools/merge_fingers.py, `make merged`). The layout faults are a patch to a script each: the
core's draws M3's replica's middle bar out to M4's strips, the bias generator's gives a trim leg's
unit to its neighbour's tracks, and LVS catches both.

The specification asks for a script of our own that measures LU.b and the wide-metal spacing. It is
not written, because signoff's drc runs the kit's whole KLayout deck, which holds those rules (LU.b,
M1.e, Mn.e, TM2.bR), and the project keeps no second copy of a check that signoff makes. The same
reason stands in signoff/pending.

## The sequencer's flow

The flow bench takes rtl/lna_sequencer.sv through the kit's stock OpenROAD flow on a 100 um die
(flow/config.mk, flow/lna_sequencer.sdc), judges the routed netlist in OpenSTA one corner at a time
with its SPEF and propagated clocks, and runs the logic bench and the reset test on the routed
netlist with the kit's cell models. flow/run_flow.py runs the whole of it in about 75 s on two
cores, and `make flow` calls it outside signoff. The figures below are from the clean-clone CI run
of commit e8624af.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | limit |
|---|---|---|---|
| setup slack, 5 % derate | 23.18 ns | 24.10 ns | at least 0 |
| hold slack, 5 % derate | 0.381 ns | 0.101 ns | at least 0 |
| violations after detailed routing | 0 | | at most 0 |
| failed checks and unknown outputs of the logic bench on the routed netlist | 0 and 0 | | 0 |
| power in power-down, estimate | | 4.78 uW (3.62 uA at 1.32 V) | |

The power-down figure runs the 32 MHz clock with enable low, so only the synchroniser and the clock
gate see the clock. CTS is told to build the gated tree only, because every buffer on the
free-running clock would toggle in power-down (doc/notes/flow.md). The parsing of the flow's logs
and of OpenSTA's reports has its own tests (tests/flow_tests.py).

## Sweeps outside CI

`make corners` runs the codes and trim benches at every corner on the extracted blocks, once without
mismatch and on 10 fixed-seed mismatch samples, and the bias generator's own bench on the same
samples, and writes doc/corners.md (commit 6bff540, whose circuits and layouts are unchanged).
Every run keeps its lowest gain at code 0, a range of 22.97 dB or more, a least step of 0.366 dB
or more and S11 at -9.17 dB or lower. The DAC's steps on the extracted string under mismatch stay
within -0.019 and +0.044 of their nominal sizes, and the bias generator's outputs spread by 0.48 to
1.45 % sigma over mean, against 2.5 to 3.1 % for the whole circuit's supply before trim on the same
10 samples. `make crossings` runs each block's shortest bench at seven crossings of the
specification's ranges and writes doc/crossings.md, and `make linearity` runs the iip3 bench at
codes 0, 8, 16, 24 and 31 at tt and ss_cold and writes doc/linearity.md and doc/linearity.png. The
crossings and linearity tables were made on commit 28f4b84, before the blocks were drawn, and were
not rerun. The scripts behind them (tools/sweep.py, tools/linearity.py) have their own tests.

## Setting up

The machine needs ngspice, Icarus Verilog, Yosys, KLayout, Magic, netgen, the IHP SG13G2 PDK under
`$PDK_ROOT` and the sign-off command `signoff`, which is a tool the project needs and does not carry.
The sequencer's flow also needs OpenROAD and OpenSTA (`openroad` and `sta` on the path) and the
OpenROAD flow scripts under `$FLOW_HOME`, whose Yosys must have the slang front end built in.
Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

```
bash .ci/run     # installs the packages it uses, builds, signs off and tests
make test        # the tests: sequencer testbench, bench measurement tests, finger merge, sweep, flow, model-bench, plot, linearity and datasheet-table tests, make checks, signoff run on every configuration
```

`make codes` prints S21 at 2.3 GHz and the worst S11 over the band for each of the 32 codes at tt.
`make plots` draws doc/gain_vs_code.png, doc/band.png and doc/wake.png from the curves that the
codes, noise, wake and wake_tone benches print in the logs of a `signoff run` (SPEC=folder reads
another run's spec folder, RUN=text names the run in each picture's caption). It stops without
drawing anything when a log, a corner or a point of a curve is missing or unreadable.
`make sim BENCH=name CORNER=name` runs one bench at one corner, and refuses an unknown bench or
corner. `make layout` draws the three blocks under build/layout/. `make datasheet-tables` writes
doc/tables/ from a signoff run (SPEC=folder, RUN=text naming the run). `make pending` prints what
is not met or not built.

## Layout of the tree

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: coil, lna_input_stage, lna_gain_stage, lna_output_buffer, lna_decoupling, lna_core, lna_dac, lna_bias, semper_gain |
| layout/ | the KLayout scripts that draw lna_core, lna_bias and lna_dac, their shared drawing helpers (draw.py), and the one that draws their pictures |
| rtl/ | lna_sequencer.sv and its d_cosim wrapper |
| bench/ | the ngspice benches and the model bench's block decks, the fixture without and with the package, the chip reference stand-in, and the sequencer harness for d_cosim |
| signoff/ | semper_gain.toml, lna_core.toml, lna_dac.toml and lna_bias.toml, the locked limits files and the pending list |
| tools/ | sweep.py (corner and crossing sweeps), model_bench.py (the model benches), logic_bench.sh (the logic bench), plots.py (the datasheet plots), datasheet_tables.py (the datasheet's tables at every corner), linearity.py (the linearity table and plot), merge_fingers.py (the drawn blocks' netlists with their parallel fingers merged) and readings.py (the number and corner readers they share) |
| flow/ | the sequencer's OpenROAD flow configuration, its SDC and the script that runs and judges it |
| model/ | the real-number model of the macro and its tt parameter table |
| tests/ | sequencer testbench, known-answer tests of the benches' measurements (bench_measures.py, with the deck runner bench_runner.py and the two-port algebra twoport.py), of the sweeps, the flow script, the model bench, the plots, the datasheet's tables, the linearity table and the finger merge, and the planted faults |
| doc/ | datasheet with its plots, layout pictures and generated tables (doc/tables/), design review table, corner and crossing tables, notes on each design failure met |

## Not met or not done

- The stretch row IIP3 misses: -17.9 dBm at tt on the extracted blocks (CI run of commit e8624af)
  and -18.5 dBm on the schematic (commit 28f4b84), against -12 dBm. Three attempts are recorded,
  and with the supply current fixed at 8.5 mA the follower cannot carry the swing that -12 dBm
  needs (doc/notes/iip3_code31_attempts.md).
- The drawn core loses 1.42 to 1.82 dB of S21 against its schematic, against the plan's 1 dB, after
  three recorded attempts (the extraction table above, design review R29 and R36).
- The GCT branch over gm3 at code 0 reads 0.844 at ss_hot with bench/branch_ratio.sp, against the
  0.76 that the plan quotes. The same bench gives 0.842 on the first release, for which the plan
  quoted 0.76, so the two definitions differ. Stage 2 keeps its 2.5 mA and the gain minimum stays
  at code 0 at every corner, crossing and mismatch sample.
- CI takes longer than the aim of 30 minutes: 2742 s on a clean clone of commit 31f9285 on this
  machine (7181 s for commit 2da8aa8, before the whole-circuit decks solved with KLU). The envelope
  rows run a tone through the wake and the ramp at a 10 ps step bound, the ramp for 1,091 to
  1,158 s a corner in that run.
- The low-power variant semper_gain_lp is not built.
- The sequencer's power-down estimate, 3.62 uA at the fast corner, is above the plan's share of
  3 uA. The two synchroniser flip-flops' clock pins take 3.1 uA of it (doc/notes/flow.md).
- The specification's own LU.b and wide-metal script is not written, for the reason above.
- Against the plan's targets (not the specification's limits), in the CI run of e8624af: S11
  -9.27 dB at ss_hot against -9.5 dB, and the supply before trim 8.0 % under 8.5 mA on average at
  ss_cold against about 6 %.
- The first release's envelope_ratio reads above 1 on a stand-in of constant gain, because it
  demodulates the tone on the 0.2 ns print grid. It stays as it is, listed as a known miss of the
  bench tests, and the hold row beside it fits the simulated points (design review R40).

Each of these but the last stands in signoff/pending with its reason and best figure, and the
last in tests/cases/known_misses.txt.
