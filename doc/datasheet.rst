SEMPER-GAIN datasheet
=====================

SEMPER-GAIN is a variable-gain LNA for the 2.1 to 2.5 GHz receive path, on IHP SG13G2 low-voltage
devices. A 5-bit code sets the gain continuously over more than 20 dB. The code drives a string DAC
whose output, vctrl, sets the channel resistance of a gain-control transistor (GCT) across the
second stage. A wake-up sequencer brings the macro up at the lowest gain and ramps the code one
step a clock cycle, so the stage that follows never sees a gain spike. The macro takes a 50 uA
reference and trims its own supply current with four bits. In power-down its transistors draw
1.84 uA at ff_hot.

Every figure below names the run that made it. Unless a row says otherwise it comes from the
clean-clone run of ``bash .ci/run`` on commit 3e098fb (1274 s of wall time on 8 cores), in which
``signoff run signoff/semper_gain.toml`` simulates the whole circuit with the RF core extracted by
Magic from its drawn layout (capacitance only) and the DAC, the bias generator and the coils as
schematics. Each group of identical parallel fingers in Magic's netlist is written as one instance
with m (tools/merge_fingers.py), and signoff matches that netlist against the schematic in the run.
signoff's own table labels every row of this configuration "on the schematic", since the
configuration is of kind models, and its notes name only the coils, the DAC and the bias generator
as simulated without layout. Rows marked
*model* are the real-number model's, with its parameters from block runs at the same corner.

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
     - 1.08 to 1.32 V
   * - RFIN
     - in
     - 50 ohm input, the outer end of the gate coil Lg
   * - RFOUT
     - out
     - 50 ohm output, AC-coupled through 10 pF
   * - IREF
     - in
     - 50 uA sunk from the chip's reference. The pin draws nothing in power-down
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

Results at every corner
-----------------------

Extracted core, trim 8, no mismatch, unless the row says otherwise. S21 and NF are at code 31.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9 9

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - source
   * - S21 at code 31, lowest over band (dB)
     - >= 11
     - 14.89
     - 13.51
     - 15.70
     - 14.25
     - 15.94
     - extracted
   * - control range at 2.3 GHz (dB)
     - >= 20
     - 24.86
     - 26.27
     - 26.84
     - 21.82
     - 22.12
     - extracted
   * - least step, code k to k+1 (dB)
     - >= 0
     - 0.223
     - 0.220
     - 0.240
     - 0.135
     - 0.229
     - extracted
   * - NF at code 31, highest over band (dB)
     - <= 5.0
     - 3.23
     - 4.20
     - 2.80
     - 3.50
     - 2.36
     - extracted
   * - S11, every code, highest over band (dB)
     - <= -8
     - -11.67
     - -9.29
     - -10.01
     - -14.37
     - -14.69
     - extracted
   * - S22 at code 31, highest over band (dB, stretch)
     - <= -10
     - -16.75
     - -17.92
     - -15.88
     - -16.68
     - -15.13
     - extracted
   * - mu, 0.1 to 20 GHz, every code
     - >= 1
     - 1.143
     - 1.181
     - 1.160
     - 1.122
     - 1.110
     - extracted
   * - ringing after an input kick, every code
     - <= 0.01
     - 1.3e-4
     - 1.3e-4
     - 3.2e-4
     - 6.2e-5
     - 1.4e-4
     - extracted
   * - gain woken by the sequencer to code 31 (dB)
     - >= 11
     - 16.17
     - 15.00
     - 16.90
     - 15.40
     - 16.97
     - extracted
   * - drain current error 1 us after enable (%)
     - <= 1
     - 0.022
     - 0.135
     - 0.158
     - 0.003
     - 0.005
     - extracted
   * - vctrl error 2 us after enable (LSB)
     - <= 1
     - 0.013
     - 0.034
     - 0.004
     - 0.018
     - 0.002
     - extracted
   * - vctrl against its code-0 level during the wake (mV)
     - >= 0
     - 0.001421
     - 0.002263
     - 0.000265
     - 0.000722
     - 0.000085
     - extracted
   * - output envelope during the wake over its code-0 level
     - <= 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - power at code 31 (mW)
     - <= 20 at tt
     - 9.89
     - 8.52
     - 8.50
     - 11.97
     - 11.32
     - extracted
   * - supply after trim, 30 samples a corner (mA)
     - 8.075 to 8.925
     - 8.408 to 8.578 over all 150 samples
     -
     -
     -
     -
     - extracted
   * - spread before trim, sigma over mean (%)
     - reported
     - 1.93
     - 1.81
     - 2.16
     - 1.68
     - 2.07
     - extracted
   * - power-down current, VDD and IREF pin (uA)
     - <= 10 at ff_hot
     -
     -
     -
     - 1.84
     -
     - extracted
   * - vctrl at code 0 (V)
     - <= 0.9
     - 0.757
     - 0.873
     - 0.861
     - 0.643
     - 0.663
     - schematic DAC
   * - vctrl at code 31 (V)
     - >= 0.1
     - 0.352
     - 0.369
     - 0.486
     - 0.230
     - 0.353
     - schematic DAC
   * - DAC amplifier phase margin (deg)
     - >= 60
     - 90.2
     - 91.1
     - 94.1
     - 85.7
     - 88.1
     - schematic DAC
   * - model against transistors, S21 at 2.3 GHz, every code (dB)
     - <= 1
     - 0.011
     - 0.011
     - 0.015
     - 0.006
     - 0.004
     - model
   * - control range (dB)
     - >= 20
     - 24.86
     - 26.27
     - 26.83
     - 21.82
     - 22.12
     - model
   * - NF at code 31, highest over band (dB)
     -
     - 3.20
     - 4.15
     - 2.75
     - 3.47
     - 2.33
     - model
   * - supply current at code 31 (mA)
     -
     - 8.24
     - 7.89
     - 7.87
     - 9.07
     - 8.58
     - model
   * - wake to vctrl within 1 LSB of code 31 (ns)
     -
     - 1683
     - 1738
     - 1644
     - 1701
     - 1622
     - model

The model's NF reads 0.03 to 0.05 dB under the noise bench's at every corner. Its core noise comes
from a block run that holds vctrl with a source at 0 V in place of the DAC, and that difference was
not traced further.

IIP3 at code 31 is -23.5 dBm at tt (stretch limit -12 dBm, missed), and the input 1 dB compression
point is -33.0 dBm (iip3 bench). The GCT conducts on each negative swing of its channel at code
31, which sets both (doc/notes/gct_code31_compression.md).

Gain against code
-----------------

The gain falls at every step down to code 0 at every corner. Most of the range comes from stage 2
and the buffer (12.7 to 16.1 dB at 2.3 GHz), the rest from the detuning of the interstage node
(9.1 to 10.8 dB), as printed by the split bench.

.. image:: gain_vs_code.png

Over the band
-------------

S21 and S11 at codes 0 and 31, and NF at code 31, at tt and at ss_hot, which is the worst corner for
S21, S11 and NF alike.

.. image:: band.png

Wake-up
-------

When enable rises the synchroniser releases pd on the third clock edge. The stage currents settle
to 1 % within 1 us (the model's bias time constants are 190 to 340 ns), vctrl falls from VDD to
its code-0 level, and after 16 cycles at code 0 the code ramps one step a cycle. vctrl carries a
10 pF capacitor, which with the DAC replica's 1/gm makes a pole of about 85 ns (the model's DAC
time constants are 91 to 141 ns), so vctrl comes down to its code-0 level from above and is still
falling when the hold ends, and the ramp reaches the output smoothed. vctrl is within 1 LSB of
code 31 1.62 to 1.74 us after enable in the model, and 2 us after enable in the wake bench the
error is at most 0.034 LSB. During the hold the output envelope never passes its code-0 level and
vctrl never falls under it, at every corner.

.. image:: wake.png

The sequencer's own power in power-down is an estimate from the OpenROAD flow's power analysis at
the fast corner (clock running, enable low): 4.78 uW, or 3.62 uA at 1.32 V. With the transistors'
1.84 uA at ff_hot the macro draws about 5.5 uA in power-down. Routed on the kit's stock flow the
sequencer has no violations, 23.18 ns of setup slack and 0.101 ns of hold slack at the slow and
fast corners with a 5 % derate (flow bench, same CI run).

Layout
------

The RF core is drawn from the kit's PCells in one row, 865.9 by 102.2 um, with stage 1 on the left
and the buffer on the right. Coil pins are 4 um TopMetal2 pads on the top edge. In the same CI run
it is DRC clean on the kit's whole KLayout deck, matches its schematic in LVS, and gives at least
14.38 dB of S21 alone between its coils (signoff/lna_core.toml, SIGNOFF PASS).

.. image:: lna_core_layout.png

Real-number model
-----------------

model/semper_gain_model.sv takes the core with its coils as a four-port with the GCT off (RFIN,
RFOUT and the two channel ends), adds the GCT channel's own two-port at the present vctrl, and
solves the network for S21, S11 and the noise that the channel adds. vctrl follows the code through
the DAC's settled levels and time constant, and the stage currents follow pd. The parameter file is
written by ``signoff sim signoff/semper_gain.toml model --corner NAME`` (tools/model_bench.py)
from block runs at that corner. The model reads it from ``+model_params=PATH`` and stops when a
parameter is missing. Its ports:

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

Not met
-------

- IIP3 misses its stretch limit, as above.
- The sequencer's power-down estimate is above the plan's 3 uA share.

Each stands in signoff/pending with its figures and reason.
