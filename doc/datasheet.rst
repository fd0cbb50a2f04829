SEMPER-GAIN datasheet
=====================

SEMPER-GAIN is a variable-gain LNA for the 2.1 to 2.5 GHz receive path, on IHP SG13G2 low-voltage
devices. A 5-bit code sets the gain continuously over more than 20 dB. The code drives a string DAC
whose output, vctrl, sets the channel resistance of a gain-control transistor (GCT) across the
second stage. A wake-up sequencer brings the macro up at the lowest gain and ramps the code one
step a clock cycle, so the stage that follows never sees a gain spike. The macro takes a 50 uA
reference and trims its own supply current with four bits. In power-down its transistors draw
2.71 uA at ff_hot.

Every figure below names the run that made it. Unless a row says otherwise it comes from the
clean-clone run of ``bash .ci/run`` on commit e8624af, on the drawn blocks extracted (see
"How the figures are made").

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - pin
     - dir
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. VSS takes every return but stage 1's degeneration coil
   * - VSSIN
     - supply
     - return of stage 1's degeneration coil Ls, bonded to a pad or down-bond of its own and never
       joined to VSS on the chip
   * - RFIN
     - in
     - 50 ohm input, the outer end of the gate coil Lg
   * - RFOUT
     - out
     - 50 ohm output, AC-coupled through 10 pF
   * - IREF
     - in
     - 50 uA sunk from the chip's reference, which must hold 50 uA over temperature and supply
       as the reference stand-in does. Every bias current and the supply current follow IREF in
       proportion, so a drift of the reference moves the trimmed supply current by the same
       fraction. In power-down the pin draws only the reference switch's leakage, 0.32 uA at
       ff_hot (powerdown bench, trim 15, ``signoff sim`` at ff_hot on commit 8c9d783), which is
       part of the 2.71 uA power-down figure
   * - TRIM[3:0]
     - in
     - bias trim, 2 % steps from 84 to 114 % of nominal, 8 is nominal
   * - PD
     - in
     - power-down, high is off. Driven by the sequencer
   * - CODE[4:0]
     - in
     - gain code, 0 is the lowest gain and 31 the highest. Driven by the sequencer

The sequencer (rtl/lna_sequencer.sv) is delivered as RTL for the chip's digital flow.

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - pin
     - dir
     - function
   * - clk
     - in
     - 32 MHz
   * - rst_n
     - in
     - asynchronous assert, synchronous release
   * - enable
     - in
     - asynchronous, passes a two-flop synchroniser
   * - code_req[4:0]
     - in
     - requested gain, synchronous to clk
   * - pd
     - out
     - set at once while enable or rst_n is low, with no clock needed. Released one cycle after
       the synchronised enable
   * - code[4:0]
     - out
     - 0 while off and for 16 cycles after pd falls, then one step a cycle toward code_req

Operating conditions
--------------------

The macro is specified from 1.08 to 1.32 V and from -40 to 85 C, with a 50 ohm source and load. The
coils (Lg 7 nH, Ls 1.4 nH, Ld1 and Ld2 12 nH) are lumped models with a Q of 10 at 2.3 GHz and are
not part of the drawn core, so the chip's own coils must match them. The five corners are:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD
     - temperature
     - resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

In the package
--------------

The rows above are met between ideal 50 ohm ports on an ideal supply and ground. The packaged rows
put the macro where a chip puts it (bench/package.inc), and assume this package and pad ring:

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - where
     - what the packaged benches hold
   * - RFIN and RFOUT
     - a pad of 237 fF to VSS, the kit's diodevdd_2kv and diodevss_2kv between the macro's VDD
       and VSS, and a bond wire of 1 nH and 0.4 ohm out to a 50 ohm port
   * - VDD
     - a bond wire of 1 nH and 0.5 ohm
   * - VSS and VSSIN
     - a bond wire or down-bond of 0.3 nH each, to the package ground
   * - IREF
     - the reference stand-in on its own supply, as in the other benches

The pad's capacitance is typed in, because the kit's bondpad subcircuit is empty. An 80 by 80 um
pad whose lowest plate is Metal1 has 35.0 aF/um2 and 39.6 aF/um to the substrate in the kit's
Magic extraction rules (nominal, metal1 to substrate), 237 fF in all. A pad of TopMetal2 alone
would have about 31 fF, so the figure errs towards more loading.

A chip counts the RF bond wire into Lg and the VSSIN wire into Ls, so with these wires the coils
on the chip are Lg 6 nH and Ls 1.1 nH. The ESD plan is the kit's 2 kV diode pair at each RF pad,
returned to the macro's own VDD and VSS, with the pad ring's supply clamp between VDD and VSS. The
macro has no clamp of its own. VSSIN must reach the package on its own wire, since sharing the
VSS wire feeds the output current back into stage 1 (design review, R23). The core carries 30 pF
of decoupling between VDD and VSS, two thirds of it behind 5 ohm, so the bond wire's resonance
near 0.85 GHz is damped.

The packaged figures are from the same CI run as the rest, on the extracted blocks, trim 8. At both
ends of the mu sweep the amplifier is unilateral and the ports see the DC blocks and the pads, so mu
is 1/abs(S22) or 1/abs(S11) of a nearly lossless reactance and sits just above 1 at every code. In
band it is far larger.

The trim is set once at test. The one-trim rows search it at 1.20 V on each mismatch sample, at the
corner's own temperature, and then read the supply current at 1.08 and 1.32 V with the same code,
the reference stand-in held at 1.20 V, because the chip's reference is not on the macro's supply.
The stand-in mirrors an ideal 50 uA source, so it does not drift. A chip reference that drifts moves
the trimmed current by the same fraction (IREF in the pin table): of the rows' 8.317 to 8.659 mA, a
reference 2.9 % low takes the lowest sample to 8.075 mA, and one 3.1 % high takes the highest to
8.925 mA.

.. include:: tables/package.rst


How the figures are made
------------------------

``signoff run signoff/semper_gain.toml`` simulates the whole circuit with the RF core, the DAC and
the bias generator extracted by Magic from their drawn layouts (capacitance only) and the coils as
schematics. Each group of identical parallel fingers in Magic's netlists is written as one
instance with m (tools/merge_fingers.py), and signoff matches each netlist against its schematic
in the run. signoff's own table labels every row of this configuration "on the schematic",
because the configuration is of kind models, and its notes name only the coils as simulated
without layout. The rows are nonetheless run on the extracted blocks, which the configuration's
layout keys name. The tables at every corner below are generated from the CI run by
tools/datasheet_tables.py, and the plots by tools/plots.py, each naming the run it read. Rows
marked *model* are the real-number model's, with its parameters from block runs at the same
corner.

Results at every corner
-----------------------

Extracted core, trim 8, no mismatch, unless the row says otherwise. S21 and NF are at code 31.

.. include:: tables/results.rst


Linearity
---------

At code 31 the GCT's gate takes a fixed level near 0.13 V in place of vctrl, so the GCT stays off
through the channel's negative swings, and the output follower sets the compression: RFOUT clips
near the sink current times 50 ohm. IIP3 at code 31 is -17.9 dBm at tt on the extracted blocks
(stretch limit -12 dBm, missed, CI run). The table is ``make linearity``, the iip3 bench at five
codes on the schematic at tt and ss_cold on commit 28f4b84, and was not rerun on the drawn blocks.
Its schematics differ from the CI run's in the DAC's code-31 transmission gate's width, in the
DAC's and the bias generator's estimated wire loads, which their extracted netlists replaced,
and in vlevel's cap, now two plates of the same area; none of these carries RF. Where
the fundamental does not stay within 0.2 dB of its small-signal gain while IM3 moves 3 dB per dB,
the bench gives no IIP3, as at codes 16 and 24 at tt, where the GCT is partly on and its
conductance bends the response before any third-order term shows.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - small-signal gain (dB)
     - input P1dB (dBm)
     - IIP3 (dBm)
   * - tt
     - 0
     - -9.00
     - -14.9
     - -6.6
   * - tt
     - 8
     - -2.28
     - -16.0
     - -6.8
   * - tt
     - 31
     - 18.04
     - -29.1
     - -18.5
   * - ss_cold
     - 0
     - -10.04
     - -15.2
     - -7.1
   * - ss_cold
     - 8
     - -4.67
     - -15.4
     - -6.4
   * - ss_cold
     - 16
     - 1.60
     - -18.7
     - -7.4
   * - ss_cold
     - 24
     - 8.80
     - -25.8
     - -14.1
   * - ss_cold
     - 31
     - 20.05
     - -30.9
     - -20.8

.. figure:: linearity.png

   IIP3 and P1dB against code at tt and ss_cold. Drawn by tools/linearity.py (``make linearity``) from the iip3 runs on the schematic, commit 28f4b84.

Gain against code
-----------------

The gain falls at every step down to code 0 at every corner. The DAC's taps are spaced for equal
steps at tt, so the law is close to linear in dB there: every step from code 0 to code 31 lies
between 0.798 and 0.940 dB (codes bench, CI run). At the other corners the GCT's threshold moves
the law, and the least step is 0.482 dB (ff_hot). Most of the range comes from stage 2 and the
buffer (13.4 to 16.8 dB at 2.3 GHz), the rest from the detuning of the interstage node (9.7 to
12.6 dB), as printed by the split bench.

.. figure:: gain_vs_code.png

   S21 at 2.3 GHz against code at every corner. Drawn by tools/plots.py (``make plots``) from the codes bench of the clean-clone CI run of commit e8624af.

Over the band
-------------

S21 and S11 at codes 0 and 31, and NF at code 31, at tt and at the worst corner of each: ff_hot
for S21, ss_hot for S11 and NF.

.. figure:: band.png

   S21, S11 and NF over the band. Drawn by tools/plots.py (``make plots``) from the codes and noise benches of the clean-clone CI run of commit e8624af.

Wake-up
-------

When enable rises the synchroniser releases pd on the third clock edge. vcas comes down from VDD
to its level (4 pF against about 8.5 kohm, near 35 ns), the stage currents settle to 1 % within 1 us, vctrl falls from VDD to
its code-0 level, and after 16 cycles at code 0 the code ramps one step a cycle. vctrl carries a
10 pF capacitor, which with the DAC replica's 1/gm makes a pole of about 85 ns (the model bench's
DAC time constants are 58.7 to 83.4 ns in the CI run), so vctrl comes down to its code-0 level from above and is still
falling when the hold ends, and the ramp reaches the output smoothed. At code 31 the GCT filter's
input moves to the fixed low level. vctrl is within 1 LSB of code 31 1.65 to 1.75 us after enable
in the model, and 2 us after enable in the wake bench the error is at most 0.203 LSB (ss_cold).
That row's LSB is the span from code 0 to code 31 over 31, and the span now ends at the low level,
so the LSB grew from about 13 mV to 17 to 23 mV. In millivolts the error is at most 4.7 mV
(ss_cold), under the smallest step of the string at every corner (7.3 mV at ff_cold, 8.7 mV at
ss_cold, codes bench of the same run).

The envelope is held to the macro's settled gains. In the wake_tone run a 2.3 GHz tone at -40 dBm
runs through the wake, and a static run in the same deck (pd low and code 0 from the operating
point) gives the settled code-0 gain. No window of 10 periods from enable to the end of the hold
may rise above it. The margin is 0.117 dB at tt and 0.034 dB at the lowest (ff_cold), and at the
end of the hold vctrl is still 0.11 to 1.94 mV above its static code-0 level. The wake_ramp bench
starts awake and settled at code 0, steps the request to 31 and reads the envelope from the first
code step to 300 ns after the last, which may rise no more than 0.1 dB above the static code-31
gain. At tt its highest window is 0.018 dB above it, a margin of 0.082 dB, and 300 ns after the
last step the gain is 0.008 dB above it. The lowest margin is 0.052 dB (ss_cold). Each window's
amplitude is a least-squares fit to the simulated
points, on the trapezoidal method with steps of at most 10 ps, which reads the settled code-0
gain at tt within 0.03 dB of the codes bench's .sp figure (note on the wake envelope).

.. figure:: wake.png

   Wake-up at tt. Drawn by tools/plots.py (``make plots``) from the wake and wake_tone benches of the clean-clone CI run of commit e8624af.

The sequencer's own power in power-down is an estimate from the OpenROAD flow's power analysis at
the fast corner (clock running, enable low): 4.78 uW, or 3.62 uA at 1.32 V. With the transistors'
2.71 uA at ff_hot the macro draws about 6.3 uA in power-down. Routed on the kit's stock flow the
sequencer has no violations, 23.18 ns of setup slack and 0.101 ns of hold slack at the slow and
fast corners with a 5 % derate (flow bench, same CI run).

Layout
------

The three blocks are drawn by hand placement from the kit's PCells (layout/lna_core.py,
lna_bias.py and lna_dac.py, with the shared helpers in layout/draw.py), and each ends SIGNOFF PASS
in its own configuration in the same CI run: DRC clean on the kit's whole KLayout deck, LVS
matched, extracted, its LEF abstract read by signoff's lef check, and its row on the block alone
met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 52

   * - block
     - size (um)
     - extracted wiring
     - its row on the block alone
   * - lna_core
     - 862 by 116
     - 1,237 fF
     - core_s21, the core between its lumped coils: 13.30 dB at the lowest (ff_hot), limit 11 dB
   * - lna_bias
     - 332 by 83
     - 1,405 fF
     - bias_block_settling: every output within 1.2e-8 % of its final value 1 us after PD
       falls, limit 1 %
   * - lna_dac
     - 354 by 105
     - 1,082 fF
     - dac_block_stability: phase margin 83.5 deg at the lowest, limit 60 deg

The core's signal runs left to right: the MIMs hang from one line along the bottom, the ground rail
runs over them, the devices stand in two rows above it with the cascodes stacked over their gain
devices, and the coil pads are TopMetal2 squares on the top edge (RFIN's on the bottom edge under
its DC block). The pin positions are in build/layout/lna_core.lef, which ``make layout`` writes
with the GDS. The core's extraction against its schematic is in the README's extraction table.

.. figure:: lna_core_layout.png

   lna_core, 862 by 116 um. Drawn by layout/picture.py (``make layout-png``) from the GDS that layout/lna_core.py writes on commit e8624af.

.. figure:: lna_bias_layout.png

   lna_bias, 332 by 83 um. Drawn by layout/picture.py (``make layout-png``) from the GDS that layout/lna_bias.py writes on commit e8624af.

.. figure:: lna_dac_layout.png

   lna_dac, 354 by 105 um. Drawn by layout/picture.py (``make layout-png``) from the GDS that layout/lna_dac.py writes on commit e8624af.

Real-number model
-----------------

model/semper_gain_model.sv takes the core with its coils as a four-port with the GCT off (RFIN,
RFOUT and the two channel ends), adds the GCT channel's own two-port at the present vctrl, and
solves the network for S21, S11 and the noise that the channel adds. vctrl follows the code through
the DAC's settled levels and time constant, and the stage currents follow pd. The parameter file is
written by ``signoff sim signoff/semper_gain.toml model --corner NAME`` (tools/model_bench.py)
from block runs at that corner, each a plain deck under bench/ (model_core, model_noise,
model_gct, model_wake). The model reads it from ``+model_params=PATH`` and stops when a parameter
is missing. The tt file that the logic bench reads is model/semper_gain_model_tt.txt, and row
model_table holds each fresh tt run within 1 % of it. Its ports:

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - meaning
   * - pd, code[4:0]
     - in
     - as at the macro
   * - vctrl_v
     - out
     - control voltage (V)
   * - bias_fraction
     - out
     - stage currents over their final value, 0 in power-down
   * - gain_db
     - out
     - S21 at 2.3 GHz at this moment (dB)
   * - gain_code0_db
     - out
     - settled S21 at 2.3 GHz at code 0 (dB)
   * - idd_ma
     - out
     - supply current (mA)

Its task ``response(f, vc, s21_db, s11_db, nf_db)`` gives the settled figures at frequency point f
(2.1 to 2.5 GHz in nine steps) and control voltage vc. The logic bench (bench/logic_tb.sv) wakes the
model through the sequencer and checks, among its 1578 checks, that the gain never rises above the
code-0 gain before the ramp starts.

The model is held to runs that it does not compose. The model bench also runs the whole circuit
at every code (S21 at 2.3 GHz and the worst S11 over the band) and the noise bench, and the
model_wake bench runs the wake bench at a 1 ns step, for the settled supply current and the wake
delay, from enable until vctrl stays within one LSB of code 31. Its supply current is the core's
operating point, so it agrees with the wake bench's to the fourth digit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst over the corners
   * - model against the transistors, S21 at 2.3 GHz, every code (model_agreement)
     - at most 1 dB
     - 0.017 dB (ss_cold)
   * - NF at code 31 against the noise bench, 2.1, 2.3 and 2.5 GHz (model_nf)
     - at most 0.2 dB
     - 0.0031 dB (ff_hot)
   * - worst S11 over the band against the transistors, every code (model_s11)
     - at most 0.2 dB
     - 0.0003 dB (tt)
   * - supply current at code 31 against the wake bench (model_supply)
     - at most 10 %
     - 0.0011 % (ss_cold)
   * - wake delay against the wake bench (model_wake_delay)
     - at most 10 %
     - 4.27 % (ss_hot), 1722 ns against 1799 ns
   * - a fresh tt parameter file against model/semper_gain_model_tt.txt (model_table)
     - at most 1 %
     - 0 % (tt)

The figures are from the model and model_wake benches of the CI run. The model's wake delay runs
1645 to 1746 ns over the corners, 2.8 to 4.3 % shorter than the wake bench's.

Not met
-------

- IIP3 misses its stretch limit, as above, after three recorded attempts.
- The sequencer's power-down estimate is above the plan's 3 uA share.
- The drawn core loses 1.42 to 1.82 dB of S21 against its schematic, against the plan's 1 dB, after
  three recorded attempts. NF loses under 0.5 dB as planned (README, extraction table).
- The low-power variant is not built.

Each stands in signoff/pending with its figures and reason.
