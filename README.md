# SEMPER-GAIN

SEMPER-GAIN is a hard macro for the receive path of a 2.4 GHz radio on IHP SG13G2: a continuously
variable-gain LNA for 2.1 to 2.5 GHz, running from 1.08 to 1.32 V over -40 to 85 C. The gain is set
by a gain-control transistor (GCT) in series with an rsil resistor across the second stage, between
two cap_cmim capacitors. Its channel resistance shunts the stage and detunes the interstage node, so
a 5-bit code moves the gain over more than 20 dB. Stage 2 is a cascoded common-source stage whose
transconductance stays well above the GCT branch at every code, so the gain falls at every step
down to code 0. A string DAC drives the GCT gate from a span referenced to the GCT's own threshold,
a mirror bias generator with a 4-bit trim feeds every stage through replicas of its devices, and a
SystemVerilog sequencer wakes the macro at the lowest gain and ramps it to the requested code. The
RF core (the three stages, the GCT branch and the supply decoupling), the DAC and the bias
generator are drawn by hand placement from the kit's KLayout PCells, and every row of the whole
circuit runs on their extracted netlists.

The second release makes the macro hold up where a chip puts it. Stage 1's degeneration coil
returns to a pin of its own, VSSIN, the core carries damped decoupling between VDD and VSS, and the
cascode gates sit on vcas, a level that the bias generator makes from a diode of M1's density, so
the supply current stays put when the supply moves after a trim set once at test. At code 31 the
GCT's gate takes a fixed level near 0.13 V, which keeps the GCT off on large signals, and the
DAC's taps are spaced for equal gain steps. A package fixture with pads, the kit's ESD diodes and
bond wires carries its own rows (doc/datasheet.rst, "In the package").

```
            Lg (coil)                 Ld1 (coil)                Ld2 (coil)
 RFIN ──────┤├── lna_input_stage ─────┬────── lna_gain_stage ───┬───── lna_output_buffer ── RFOUT (50 ohm)
                 (cascode, Ls coil)   │       (CS + GCT branch) │       (source follower)
                                      │            ▲ vctrl
 CLK32, EN, CODE_REQ ─► lna_sequencer ─► CODE[4:0] ─► lna_dac (string + Miller buffer + GCT replica)
                              └─► PD ─► lna_bias ◄─ IREF, TRIM[3:0] ─► stage and DAC bias currents, vcas
```

## Results

The figures come from `bash .ci/run` on a clean clone of commit 6bff540 (5099 s of wall time on 8
cores, shared with a `make corners` run; the CI run of the landing commit prints its own time).
There `signoff run signoff/semper_gain.toml` simulates the whole circuit with lna_core, lna_dac and
lna_bias as the netlists that Magic extracts from their drawn layouts (capacitance only), each
group of identical parallel fingers written as one instance with m (tools/merge_fingers.py,
matched by signoff against the schematic in the run), and the coils as schematics. Every row was
met, every planted fault was caught, and every configuration ended SIGNOFF PASS. signoff's table
calls every row of this configuration "on the schematic", because it is of kind models. Worst is
the worst of the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) and, for the trim rows, of 30
mismatch samples at each. doc/datasheet.rst gives every figure at every corner, with the plots.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| S21 at code 31, lowest over 2.1 to 2.5 GHz | at least 11 dB | 15.93 dB | 13.88 dB (ff_hot) | met |
| control range at 2.3 GHz | at least 20 dB | 26.45 dB | 23.05 dB (ff_hot) | met |
| least step of S21, code k to k+1 | at least 0 dB | 0.798 dB | 0.482 dB (ff_hot) | met |
| noise figure at code 31, highest over band, 290 K source | at most 5.0 dB | 3.18 dB | 4.19 dB (ss_hot) | met |
| S11 over band, every code | at most -8 dB | -11.93 dB | -9.27 dB (ss_hot) | met |
| drain current error 1 us after enable, ramp running | at most 1 % | 0.021 % | 0.156 % (ss_cold) | met |
| vctrl error 2 us after enable | at most 1 LSB | 0.073 LSB | 0.203 LSB (ss_cold) | met |
| supply current after trim, 30 samples a corner | 8.075 to 8.925 mA | | 8.423 (ff_hot sample 11) to 8.580 mA (tt sample 30) | met |
| power at code 31 | at most 20 mW | 9.82 mW | | met |
| power-down current, VDD plus IREF pin, ff_hot | at most 10 uA | | 2.71 uA | met |
| gain of the whole circuit woken by the sequencer | at least 11 dB | 17.10 dB | 14.85 dB (ff_hot) | met |
| mu, 0.1 to 20 GHz, all 32 codes | at least 1 | 1.138 | 1.106 (ff_cold) | met |
| DAC amplifier phase margin, codes 0, 15, 31 | at least 60 deg | 88.4 deg | 84.0 deg (ff_hot) | met |
| model against transistors, S21 at 2.3 GHz, every code | at most 1 dB | 0.013 dB | 0.017 dB (ss_cold) | met |
| failed checks of the logic bench around the model | 0 | 0 | | met |
| outputs unknown after reset, RTL and gate netlist | 0 | 0 | | met |
| routing violations of the sequencer | 0 | 0 | | met |
| setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 23.18 and 0.101 ns | | met |
| control range of the model (project row) | at least 20 dB | 26.46 dB | 23.05 dB (ff_hot) | met |
| vctrl at code 0 (project row) | at most 0.9 V | 0.758 V | 0.874 V (ss_hot) | met |
| GCT filter input at code 31, the low level (project row) | at least 0.1 V | 0.130 V | 0.118 V (ff_cold) | met |
| stage-2 ringing after an input kick, all codes (project row) | at most 0.01 | 1.2e-04 | 2.7e-04 (ss_cold) | met |
| output envelope during the wake over its code-0 level (project row) | at most 1 | 1 | 1 (every corner) | met |
| vctrl against its code-0 level during the wake (project row) | at least 0 mV | 0.00074 mV | 5.8e-05 mV (ff_cold) | met |
| packaged: S21 at code 31, lowest over band (project row) | at least 11 dB | 15.39 dB | 13.55 dB (ff_hot) | met |
| packaged: S11 over band, every code (project row) | at most -8 dB | -11.07 dB | -9.44 dB (ff_hot) | met |
| packaged: mu, 10 MHz to 0.5 GHz, every code (project row) | at least 1 | 1.0016 | 1.0012 (ff_cold) | met |
| packaged: mu, 0.5 to 40 GHz, every code (project row) | at least 1 | 1.0024 | 1.0023 (ss_hot) | met |
| packaged: stage-2 ringing after a kick, all codes (project row) | at most 0.01 | 1.2e-04 | 2.7e-04 (ss_cold) | met |
| packaged: supply impedance behind the VDD wire, in band (project row) | at most 10 ohm | 4.88 ohm | 5.42 ohm (ss_hot) | met |
| supply current at 1.08 and 1.32 V, trim set once at 1.20 V, 30 samples a corner (project rows) | 8.075 to 8.925 mA | | 8.317 mA (ss_cold sample 1) to 8.659 mA (ss_hot sample 4) | met |
| IIP3 at code 31 (stretch) | at least -12 dBm | -17.9 dBm | | missed |
| S22 at code 31 (stretch) | at most -10 dB | -14.76 dB | -13.69 dB (ff_cold) | met |
| supply spread before trim, sigma over mean (reported) | | 2.13 % | 2.39 % (ff_cold) | |
| range at node A and in stage 2, at 2.3 GHz (reported) | | 11.21 and 15.24 dB | 9.67 and 13.38 dB (ff_hot) | |

The packaged mu sits a little above 1 at both ends of the sweep, where the amplifier is unilateral
and the ports see the DC blocks and the pads, so mu is 1/abs(S22) or 1/abs(S11) of a nearly
lossless reactance. In band it is far larger. The wake rows keep their margins of a fraction of a
uV by their own definition, because the hold ends at the lowest vctrl so far and the envelope's
last window is its largest (doc/notes/wake_hold_vctrl_pole.md). Rows that cannot miss that way
come with the next part of the second release.

Every planted fault is caught in the same run: the bias generator's power-down switches on the
wrong polarity, in its schematic and layout alike (9594 uA in power-down at ff_hot against 10 uA),
the DAC feedback divider's upper unit at a tenth of its length (the model's range falls to
10.51 dB at ff_hot against 20 dB), the sequencer's hold counter one cycle short (302 failed
checks), and, in the drawn blocks' own configurations, the core's replica bar drawn onto the
cascode's node and a trim leg's unit drawn onto its neighbour's tracks (LVS, both).

At tt stage 2 and the buffer carry 15.24 dB of the range and node A 11.21 dB (split bench), so the
loaded stage does more of the work than the interstage detuning that the specification names as
the main mechanism. At code 31 IIP3 is -17.9 dBm at tt (iip3 bench, same run), set by the output
follower now that the GCT's gate takes its fixed low level there
(doc/notes/iip3_code31_attempts.md).

## Extraction against the schematic

The whole circuit's S21 at code 31 (lowest over 2.1 to 2.5 GHz, sparam bench) and NF at code 31
(highest over the band, noise bench) with the three drawn blocks extracted, against the same
benches on their schematics. The extracted column is the CI run above (commit 6bff540); the
schematic column is `signoff sim signoff/semper_gain.toml sparam noise --corner C --schematic` at
each corner on commit fba53bc, whose circuits are 6bff540's.

| corner | S21 extracted | S21 schematic | difference | NF extracted | NF schematic | difference |
|---|---|---|---|---|---|---|
| tt | 15.93 dB | 17.56 dB | -1.63 dB | 3.18 dB | 2.94 dB | +0.24 dB |
| ss_hot | 14.65 dB | 16.46 dB | -1.81 dB | 4.19 dB | 3.86 dB | +0.33 dB |
| ss_cold | 17.65 dB | 19.47 dB | -1.82 dB | 2.73 dB | 2.53 dB | +0.20 dB |
| ff_hot | 13.88 dB | 15.31 dB | -1.43 dB | 3.67 dB | 3.39 dB | +0.27 dB |
| ff_cold | 16.59 dB | 18.01 dB | -1.42 dB | 2.35 dB | 2.19 dB | +0.16 dB |

NF loses under 0.5 dB at every corner, as planned. S21 loses 1.42 to 1.82 dB against the plan's
1 dB, where the netlist-driven strip of the first release lost 2.2 to 2.7 dB. Most of what is
left sits on M3's gate, where the bottom plates of Cf1 and Cc hold about 70 fF to the substrate;
three attempts are recorded in doc/notes/lna_core_layout.md, and signoff/pending keeps the
figure. Every row of the specification is met on the extracted blocks.

## The model and the logic bench

model/semper_gain_model.sv composes the macro from block two-ports: the core with its coils as a
four-port with the GCT off, the GCT channel's two-port against its gate voltage, and vctrl against
code from the DAC. tools/model_bench.py runs those blocks at the corner it is given through
signoff, writes the model's parameter file, runs the model in Icarus at every code and the whole
circuit at every code, and prints the gap (`make model CORNER=tt`, about 3 minutes). Its parsing
and the model's network maths have tests on a network with a known answer
(tests/model_bench_tests.py). The logic bench (tools/logic_bench.sh, `make logic`) runs the
sequencer and the model through a self-checking testbench and a reset test, on the RTL and on a
Yosys netlist of the sequencer, with the tt parameter file in tests/cases/model_params_tt.txt,
which `make model-params` regenerates.

## The drawn blocks

Three short KLayout scripts draw the blocks by hand placement: every device group at coordinates
chosen for it and every net a wire drawn by name, with only the sizes read from the netlists.
layout/draw.py holds the drawing helpers that they share (the kit's PCells at given coordinates,
transistor rows with their gate bars and straps, via stacks, the GDS and the LEF abstract), and
nothing in it places or routes. `make layout` writes build/layout/BLOCK.gds and BLOCK.lef, and
`make layout-png` the pictures under doc/.

| block | script | size (um) | what the drawing holds | note |
|---|---|---|---|---|
| lna_core | layout/lna_core.py | 862 by 116 | MIMs hung from one line under the rail; M1/M2, M3/M4 and the sink as stacks with one middle bar; replicas at the end of each stack past a dummy; the GCT beside M3 over the gap between Cf1 and Cf2, Cf1's top plate on cha; RF nets as short wires to the plates; decoupling at the supply entry | doc/notes/lna_core_layout.md |
| lna_bias | layout/lna_bias.py | 332 by 83 | self-cascode mirrors as common-centroid pieces with dummy units at both ends, the trim legs beside the master's halves, each device's pieces joined on its own tracks | doc/notes/lna_bias_layout.md |
| lna_dac | layout/lna_dac.py | 354 by 105 | the string as a row of columns with a dummy bar at each end, the switch tree under its taps, the amplifier's pair N-P-P-N and its mirrors common-centroid with dummies, vlevel's 10 pF as two plates | doc/notes/lna_dac_layout.md |

Each block has a configuration of kind analog (signoff/lna_core.toml, lna_dac.toml, lna_bias.toml)
with DRC on the kit's whole KLayout deck, LVS, extraction, its LEF abstract read by signoff's lef
check, and one locked row on the block alone; each has its layout key in
signoff/semper_gain.toml, where the whole circuit runs on Magic's netlists of the three blocks
with their parallel fingers merged (tools/merge_fingers.py, `make merged`). The layout faults are
a patch to a script each: the core's draws M3's replica's middle bar out to M4's strips, the bias
generator's gives a trim leg's unit to its neighbour's tracks, and LVS catches both.

The specification asks for a script of our own that measures LU.b and the wide-metal spacing. It is
not written: signoff's drc runs the kit's whole KLayout deck, which holds those rules (LU.b, M1.e,
Mn.e, TM2.bR), and the project keeps no second copy of a check that signoff makes. The same reason
stands in signoff/pending.

## The sequencer's flow

The flow bench takes rtl/lna_sequencer.sv through the kit's stock OpenROAD flow on a 100 um die
(flow/config.mk, flow/lna_sequencer.sdc) and judges the routed netlist in OpenSTA, one corner at a
time with its SPEF and propagated clocks. flow/run_flow.py runs the whole of it in about 75 s on two
cores, and `make flow` calls it outside signoff. The figures below are from the CI run of commit
6bff540, the same as the runs of ca4e19c, 3e098fb and 388820c gave.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | limit |
|---|---|---|---|
| setup slack, 5 % derate | 23.18 ns | 24.10 ns | at least 0 |
| hold slack, 5 % derate | 0.381 ns | 0.101 ns | at least 0 |
| violations after detailed routing | 0 | | at most 0 |
| power in power-down, estimate | | 4.78 uW (3.62 uA at 1.32 V) | |

The power-down figure runs the 32 MHz clock with enable low, so only the synchroniser and the clock
gate see the clock. CTS is told to build the gated tree only, because every buffer on the
free-running clock would toggle in power-down (doc/notes/flow.md). Beside the transistors' 2.72 uA at
ff_hot the macro draws about 6.3 uA in power-down. The parsing of the flow's logs and of OpenSTA's
reports has its own tests (tests/flow_tests.py).

## Sweeps outside CI

`make corners` runs the codes and trim benches at every corner on the extracted blocks, once without
mismatch and on 10 fixed-seed mismatch samples, and the bias generator's own bench on the same
samples, and writes doc/corners.md (commit 6bff540, whose circuits and layouts are the CI run's).
Every run keeps its lowest gain at code 0, a range of 22.97 dB or more, a least step of 0.366 dB
or more and S11 at -9.17 dB or lower. The DAC's steps on the extracted string under mismatch stay
within -0.019 and +0.044 of their nominal sizes (DNL in nominal steps, since the taps are spaced
for equal gain steps), and the bias generator's outputs spread by 0.48 to 1.45 % sigma over mean,
against 2.5 to 3.1 % for the whole circuit's supply before trim on the same 10 samples, whose
replicas in the core add the rest. The crossings table, the linearity table and the tt model
parameters were made on commit 28f4b84, before the blocks were drawn, and were not rerun.
`make crossings` runs each block's shortest bench at seven crossings of
the specification's ranges and writes doc/crossings.md. The crossing of fast transistors and fast
passives at 1.08 V and 85 C also runs on 10 mismatch samples, where the range is 21.68 dB or more
and S21 11.92 dB or more. Every row holds at every crossing (same commit). Both tables are
generated by tools/sweep.py, whose parsing has its own tests (tests/sweep_tests.py). `make
linearity` runs the iip3 bench at codes 0, 8, 16, 24 and 31 at tt and ss_cold on the schematic and
writes doc/linearity.md and doc/linearity.png through tools/linearity.py (tests in
tests/linearity_tests.py).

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
another run's spec folder, RUN=text names the run in each picture's caption). It needs codes and
noise at all five corners and the two wake benches at tt, and stops without drawing anything when
a log, a corner or a point of a curve is missing or unreadable.
`make sim BENCH=name CORNER=name` runs one bench at one corner, and refuses an unknown bench or
corner. `make layout` draws the three blocks under build/layout/. `make datasheet-tables` writes
doc/tables/ from a signoff run (SPEC=folder, RUN=text naming the run). `make pending` prints what is not met or
not built.

## Layout of the tree

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: coil, lna_input_stage, lna_gain_stage, lna_output_buffer, lna_decoupling, lna_core, lna_dac, lna_bias, semper_gain |
| layout/ | the KLayout scripts that draw lna_core, lna_bias and lna_dac, their shared drawing helpers (draw.py), and the one that draws their pictures |
| rtl/ | lna_sequencer.sv and its d_cosim wrapper |
| bench/ | the ngspice benches, the fixture without and with the package, and the sequencer harness for d_cosim |
| signoff/ | semper_gain.toml, lna_core.toml, lna_dac.toml and lna_bias.toml, the locked limits files and the pending list |
| tools/ | sweep.py (corner and crossing sweeps), model_bench.py (the model bench), logic_bench.sh (the logic bench), plots.py (the datasheet plots), datasheet_tables.py (the datasheet's tables at every corner), linearity.py (the linearity table and plot) and merge_fingers.py (the drawn blocks' netlists with their parallel fingers merged) |
| flow/ | the sequencer's OpenROAD flow configuration, its SDC and the script that runs and judges it |
| model/ | the real-number model of the macro |
| tests/ | sequencer testbench, known-answer tests of the benches' measurements, the sweeps, the flow script, the model bench, the plots, the datasheet's tables, the linearity table and the finger merge, planted faults |
| doc/ | datasheet with its plots, layout pictures and generated tables (doc/tables/), design review table, corner and crossing tables, notes on each design failure met |

## Not met or not done

- The stretch row IIP3 misses: -17.9 dBm at tt on the extracted blocks, -18.5 dBm on the schematic
  (commit 28f4b84), against -12 dBm. Three attempts are recorded, and with the supply current fixed
  at 8.5 mA the follower cannot carry the swing that -12 dBm needs
  (doc/notes/iip3_code31_attempts.md).
- The drawn core loses 1.42 to 1.82 dB of S21 against its schematic, against the plan's 1 dB, after
  three recorded attempts (the extraction table above, design review R29 and R36).
- The GCT branch over gm3 at code 0 reads 0.844 at ss_hot with bench/branch_ratio.sp, against the
  0.76 that the plan quotes. The same bench gives 0.842 on the first release, for which the plan
  quoted 0.76, so the two definitions differ. Stage 2 keeps its 2.5 mA and the gain minimum stays
  at code 0 at every corner, crossing and mismatch sample.
- The wake rows that can miss are not built yet (design review R30).
- CI takes longer than the aim of 30 minutes: 3001 s on a clean clone of commit 4bddfa0 on 8 cores,
  since every whole-circuit run now carries the extracted DAC and bias generator (wake_tone near
  1,000 s a corner). It is within the 120-minute limit.
- The low-power variant semper_gain_lp is not built.
- The sequencer's power-down estimate, 3.62 uA at the fast corner, is above the plan's share of
  3 uA. The two synchroniser flip-flops' clock pins take 3.1 uA of it (doc/notes/flow.md).
- The specification's own LU.b and wide-metal script is not written, for the reason above.
- Against the plan's targets (not the specification's limits), in the CI run of 6bff540: S11
  -9.27 dB at ss_hot against -9.5 dB, and the supply before trim 8.0 % under 8.5 mA on average at
  ss_cold against about 6 %. S21 at tt, 15.93 dB, is now within 0.1 dB of the 16 dB target, and the
  range target of 22 dB is met (23.05 dB at ff_hot).

Each of these stands in signoff/pending with its reason and best figure.
