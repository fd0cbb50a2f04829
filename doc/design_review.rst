Design review
=============

The plan was reviewed before design work began, by reviewers who had only the specification and
the plan, and a second time by reading alone. The table keeps each fault that held, in our own
words, with what was done about it and the row, bench check or test that covers it now. The
figures themselves are in the README's table.

First review (R1 to R14)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by, and status
   * - R1
     - high
     - Bias settling was planned as one 150 ns pole, but an RF gate that starts at 0 V needs 6.5
       time constants to land within 1 % of its current, so the 1 us wake check would fail.
     - M1's gate node sits near 80 ns (22 kohm against 3.8 pF, slow on purpose, see S4), M3's
       near 12 ns (2 kohm against 6 pF), the GCT channel nodes near 40 ns, and the bias lines
       settle in under 100 ns.
     - Row wake_bias at every corner, judged on drain currents with the ramp running.
   * - R2
     - high
     - In power-down the DAC divider drained vctrl to 0 V, the highest gain, so a wake passed
       through code-31 gain before vctrl climbed.
     - vctrl and the GCT gate are pulled to VDD in power-down, and the divider's ground leg opens.
     - Project row wake_hold from the wake bench: the lowest vctrl while any stage carries more
       than 10 % of its final current, up to the end of the hold, less the code-0 level. It missed
       by a few uV after three changes, because the DAC amplifier and the GCT channel nodes still
       settled from below at the end of the hold. vctrl now has a 10 pF pole of its own (about
       85 ns), so it comes down from above and is still falling when the hold ends: met at every
       corner (0.000085 mV at ff_cold to 0.0023 mV at ss_hot, CI run of commit 3e098fb; note on
       the pole on vctrl). Rows function and wake_vctrl are met.
   * - R3
     - high
     - Long-channel mirrors feeding minimum-length RF devices lose 30 % of current at ss_hot,
       because Vth falls with L in this kit.
     - Each RF bias diode is a replica of its device (same L and finger width), inside the stage's
       own subcircuit. Long mirrors copy diodes of their own L.
     - Rows s21_max at ss_hot, supply_trimmed (met: 8.408 to 8.578 mA over 150 samples, CI run
       of commit 3e098fb) and untrimmed_spread at every corner. M1's replica
       also copies its cascode, for the same reason.
   * - R4
     - medium
     - IREF flowed into the clamped master diode in power-down, five times the 10 uA limit, and a
       bench reading VDD alone would not see it.
     - A series switch opens IREF at the pin in power-down. The powerdown bench models the
       reference as a PMOS mirror on its own supply and adds the pin current to the VDD current.
     - Row powerdown_current at ff_hot.
   * - R5
     - medium
     - Ramp kicks on stage-2 current add up over the 13 steps that land before the 1 us check.
     - Small GCT gate-to-channel capacitance against 4 pF Cf, short gate and channel-node time
       constants. The wake bench requests code 31, so the ramp runs at the check.
     - Row wake_bias at every corner.
   * - R6
     - medium
     - pd went through the synchroniser, so with the clock stopped a falling enable never powered
       the LNA down.
     - enable low sets pd asynchronously and clears code and the synchroniser.
     - tests/sequencer_tb.sv (enable falling with the clock stopped, enable toggling in the hold
       and the ramp), run by make test-rtl, and the same cases around the model in
       bench/logic_tb.sv (row logic_bench, make logic).
   * - R7
     - medium
     - The CI budget left out fault reruns, and a transient trim search would cost 3,000 CPU s.
     - Trim searches 16 operating points in one run, and the two it reports (the chosen code and
       trim 8) are each checked by a short transient from them. iip3 runs at tt only, and no
       fault is aimed at trim.
     - CI wall time, printed by .ci/run: 1274 s on this machine's 8 cores (clean-clone run of
       commit 3e098fb) with every bench at every corner on the extracted core, 150 trim samples,
       the model, logic and flow benches and the fault reruns, under the aim of 30 minutes. It
       was 4141 s while the extracted core was simulated finger by finger (note on CI time on
       the extracted core). With the drawn DAC and bias generator in every run it is over the
       aim again: 2742 s for commit 31f9285, whose decks solve with KLU (pending as ci_time).
   * - R8
     - low
     - mu was checked at five codes only, missing the codes where the GCT turns on.
     - mu from 0.1 to 20 GHz at all 32 codes.
     - Row lna_stability at every corner.
   * - R9
     - high
     - A span that scales with VDD drives Rch past the turnover at the fast corners, so the gain
       rises again from code 7 down to code 0.
     - Fixed span, referenced to the GCT threshold through a replica diode in the DAC.
     - Row monotonic at every corner. The codes bench prints gain_min_code. Holding it at every
       corner took a span with a positive temperature coefficient (see the note on the GCT span
       against temperature).
   * - R10
     - medium
     - A fixed 0.1 to 0.9 V span leaves the GCT in deep subthreshold for the top codes at ss_cold,
       and those codes barely move the gain.
     - The same threshold-referenced span. The monotonic row stays strict, with no step floor.
     - Row monotonic at ss_cold.
   * - R11
     - medium
     - The rhigh resistors holding the GCT channel at ground form a slow node with the branch
       capacitors and drag M3's gate after a wake.
     - The channel nodes are treated as bias nodes: 5 kohm a side against two 8 pF caps, about
       40 ns.
     - Row wake_bias at every corner.
   * - R12
     - medium
     - The sequencer's clock ran in power-down, and 14 flip-flops at 32 MHz draw more than the
       power-down limit at the fast corner.
     - The sequencer gates its clock in power-down, so only the synchroniser toggles.
     - tests/sequencer_tb.sv checks that the gated clock is still while pd is high. The flow
       bench's power estimate at the fast corner, with the clock running and enable low, is
       4.78 uW (3.62 uA at 1.32 V), above the plan's 3 uA share because the two synchroniser
       flip-flops' clock pins take most of it (pending as sequencer_pd_share). With the
       transistors' 1.84 uA the macro stays near 5.5 uA against the 10 uA limit.
   * - R13
     - low
     - The plan's IIP3 was optimistic.
     - Current moved to the buffer (3.5 mA), and the target set at the stretch limit.
     - Stretch row iip3.
   * - R14
     - low
     - A plain switch tree puts code 0 on the bottom tap, so the hold at code 0 would be a hold
       at the highest gain.
     - Code 0 selects the top tap, the lowest gain.
     - The codes bench prints gain_min_code. Rows control_range and monotonic.

Second review (cases S1 to S4)
------------------------------

The second review read the plan and the specification and ran nothing. Each case was then checked
with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by, and status
   * - S1
     - high
     - The specification binds S21, control range with monotonicity, noise figure and S11 on the
       extracted core at every corner, but the plan gave the drawn core's configuration one row.
       Extraction can add 0.5 dB of NF and move the match while every schematic row still passes.
     - The drawn core's configuration must run sparam, codes and noise on the extracted netlist at
       all five corners, with every binding extracted-core row, and its run time is budgeted.
     - lna_core has its layout key in signoff/semper_gain.toml, so sparam, codes and noise (and
       every other whole-circuit bench) run on its extracted netlist at all five corners in CI.
       The drawn core's own configuration, signoff/lna_core.toml, holds DRC, LVS and core_s21.
   * - S2
     - high
     - mu at the outer ports is close to 1/abs(S22) and cannot see an oscillation of the loop that
       M3's tuned gate and drain close through Cgd and the GCT branch. The cascode and the follower
       hide that loop from both ports.
     - The kick bench applies a 50 ps kick at the input, which reaches M3's gate through stage 1,
       at every code, and the ringing 7 to 12 ns later must be under a hundredth of the first
       response.
     - Project row inner_stability at every corner. The mu figure stays as it was, since its row
       is locked.
   * - S3
     - high
     - ngspice runs the 50 ohm source at the corner's temperature, so total noise over the source's
       own noise divides by a source 1.235 times too noisy at 85 C, and the hot corner reads about
       0.5 dB low.
     - The noise bench makes the source and load resistors noiseless and forms F as 1 plus the
       amplifier's input-referred noise over 4kT0R with T0 = 290 K, at every corner. The model's
       core noise comes from a block run with the same noiseless source and load, and the GCT
       channel's own noise is added at the corner's temperature against a 290 K source.
     - Row noise_figure at every corner. Handled in the bench from the start.
   * - S4
     - medium
     - During a wake gm3 starts at zero, so with M1 awake and M3 barely on the GCT branch feeds
       stage 1 straight to the output, and the gain can sit several dB above the code-0 level
       while vctrl is still at VDD. A check on vctrl alone passes.
     - The case held: with M1's gate at 36 ns the output envelope rose to 1.77 times its code-0
       level about 100 ns after pd fell (wake_tone bench at tt). M1's gate resistor is now
       22 kohm, so M3 is up before M1, and the envelope rises to the code-0 level without
       passing it.
     - Project row wake_envelope (wake_tone bench, tone from before enable to the end of the
       hold) at every corner, met: the largest window is the last one of the hold at every
       corner (CI). The logic bench also checks, around the real-number model, that the gain
       never rises above its code-0 level from enable until the ramp starts (row logic_bench).

Review of the first cut (R15 to R22)
------------------------------------

The landed first cut was read as a designer reads it and checked with runs its own benches did
not make. Its findings, in our words, with what was done and where it is covered now. Figures
named CI are from the clean-clone ``bash .ci/run`` of commit 3e098fb on the extracted core; the tables
in doc/corners.md and doc/crossings.md come from ``make corners`` and ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by, and status
   * - R15
     - high
     - Stage 2 gave +0.8 dB from M3's gate to its drain at code 31, so most of the range came from
       a null where the GCT branch admittance reached gm3, and range, least step and vctrl at code
       0 all moved with where that null fell.
     - M3 has 88 fingers at 2.5 mA under a cascode, so the branch stays at 0.50 to 0.76 of gm3 at
       code 0 (note on the stage-2 gain null). The branch got 8 pF caps and 24 GCT fingers so
       that the code-0 end keeps its steps.
     - Rows control_range and monotonic at every corner (met), gain_min_code 0 at every corner
       and mismatch sample (doc/corners.md), the split bench's two reported rows, which print the
       range at node A and in stage 2 at every corner, and the project rows vctrl_ceiling and
       vctrl_floor (met). The specification describes the mechanism as mainly detuning the
       interstage match. The split gives stage 2 and the buffer 14.7 dB (59 %) of the range and
       node A 10.2 dB (41 %) at tt (CI), so the loaded stage carries the larger share.
   * - R16
     - high
     - The iip3 bench ran where its own tone gain was 5 dB under the small-signal gain, so its
       figure was no intercept.
     - bench/iip3.sp finds the input 1 dB compression point by single tones, then takes two-tone
       pairs 6 dB apart from 12 to 24 dB below it and uses the highest pair where both tones sit
       within 0.2 dB of the .ac gain and IM3 moves 2.7 to 3.3 dB per dB. With none, the run fails.
       Known-answer tests cover a cubic, a coil and a capacitor at the output (the worst tone and
       product picked in both orders), a squashed fundamental, a fifth-order term and fixed spurs.
     - Stretch row iip3: -23.5 dBm at tt on the extracted core, from the pair at 15 and 21 dB below
       the -33.0 dBm compression point, where IM3 moves 3.1 dB per dB (CI). The compression point
       is set by the GCT leaking at code 31 (note on GCT compression at code 31), and the row
       misses, as it stands in signoff/pending.
   * - R17
     - high
     - The supply spread from -12.7 % to +11.5 % around tt at trim 8: M3 ran 40 % over its width
       ratio, the bench's reference lost 10 % at ss_hot, and the trim span had been moved to chase
       it.
     - M3 is cascoded with a stacked replica, every bias mirror is a self-cascode, the IREF pin
       sits low enough for the bench's reference, the buffer sink is cascoded, and the trim is
       centred again (42-unit fixed leg, 84 to 114 %).
     - Row supply_trimmed, 30 samples at every corner: every sample trims to 8.408 to 8.578 mA (CI,
       met). The reported untrimmed_spread row gives 1.68 to 2.16 % sigma over mean, within the
       plan's 2.5 %, and the supply before trim sits 7.7 % under 8.5 mA at ss_cold and 6.5 % over
       at ff_hot.
   * - R18
     - medium
     - With slow MOS and fast passives at 85 C and 1.08 V the range and S21 margins vanished.
     - ``make crossings`` runs each block's shortest bench at six crossings and commits its
       table, failures included.
     - doc/crossings.md. Every row holds at every crossing, on the extracted core for the RF rows.
       The DAC loop at ss_bcs_hot first had a loop gain of 9.5 at code 31, under the 10 that
       dac_loop needs before it reads a margin. Tap 0 was raised, and the loop gain there is now
       14.6 with 84.6 degrees of margin (note on the DAC output stage in triode).
   * - R19
     - high
     - Capping the branch at half of gm3 with a stage-2 gain near 3 leaves about 20 dB of range.
     - The null is moved out with more gm3, not avoided with a smaller branch.
     - Row control_range at every corner (met).
   * - R20
     - high
     - Cutting stage 1's gain by 9 dB would cost about 0.8 dB of NF at ss_hot.
     - Stage 1's de-Q went from 600 to 270 ohm, 2.6 dB less gain to node A.
     - Row noise_figure on the extracted core (met, CI).
   * - R21
     - medium
     - A copy of a plain common-source M3 with its drain at VDD cannot be built without a loop.
     - Cascode over M3 with a stacked replica. The buffer sink is cascoded too, with a stacked
       replica lifted by an rppd.
     - Row supply_trimmed (CI).
   * - R22
     - medium
     - With more stage-2 gain M3's drain would peak above 1.5 V at 1.32 V.
     - The cascode takes the swing. At ff_cold, code 31, every RF drain stays under 1.38 V at the
       input compression point and reaches 1.5 V only 19 dB past it (schematic run named in the
       note).
     - bench/compression.sp, recorded in the note on RF drain voltages at the compression point.

Review of the first release (R23 to R35)
----------------------------------------

The landed first release was read as a designer reads it and put where a chip puts it: wire
inductance in its supply and grounds, operating points at both supply ends, forced GCT gate levels,
a removal study of the drawn core's wiring capacitance, mu from 10 MHz to 40 GHz, and the wake
read against static runs. A fresh reading of the change that followed added R31 to R34, and a run
with stand-ins added R35. Figures named CI are from the clean-clone ``bash .ci/run`` of commit
ca4e19c, with the RF core extracted. R29 is built by the redrawn core and R30 by the envelope
rows, their figures from the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by, and status
   * - R23
     - high
     - With 0.3 nH in the shared VSS return, S11 at code 31 rose to -6.4 dB at tt, because the
       output current fed back through stage 1's degeneration.
     - Ls returns to a pin of its own, VSSIN, split at semper_gain outside the drawn core, which
       keeps one ground.
     - Project row package_s11 at every code and corner, met: -9.88 dB at the worst corner (ff_hot).
   * - R24
     - high
     - With 1 nH in VDD and 0.3 nH in VSS and no decoupling, mu fell to 0.917 at 2.37 GHz.
     - lna_decoupling inside the core: 10 pF undamped and 20 pF behind 5 ohm of rsil, between VDD
       and VSS. The supply seen by the core stays at 5.42 ohm (ss_hot) or less in band, and the wire's
       resonance near 0.85 GHz peaks at 10.4 to 13.8 ohm.
     - Project rows package_mu_low and package_mu_high (10 MHz to 40 GHz, 50 points a decade,
       every code), package_inner_stability and package_supply_impedance, all met (CI).
   * - R25
     - high
     - The replica cascodes' gates sat on VDD, so they were in triode above about 1.1 V and the
       supply current at one trim code moved 8.7 % from 1.08 to 1.32 V.
     - vcas from lna_bias: a diode of one M1 finger at M1's density under a 0.3 V rppd drop,
       decoupled beside each cascode, at VDD in power-down (note on the cascode gates on vcas).
     - Project rows supply_one_trim_low and supply_one_trim_high (trim searched once at 1.20 V,
       then 1.08 and 1.32 V on the same sample, 30 samples a corner), met: 8.317 to 8.672 mA over 150 samples.
   * - R26
     - medium
     - No pad or ESD at RFIN or RFOUT, and nothing said how the macro meets the pad ring.
     - bench/package.inc: pads of 237 fF, diodevdd_2kv and diodevss_2kv at both RF pads, 1 nH and
       0.4 ohm bond wires on the RF pins, 1 nH and 0.5 ohm in VDD, 0.3 nH in VSS and in VSSIN,
       Lg and Ls smaller by their wires. The datasheet states the package.
     - The packaged rows above and package_s21, met: 12.63 dB at the worst corner (ff_hot).
   * - R27
     - high
     - At code 31 the GCT gate sat within 0.1 V of its threshold and the channel's negative
       swings turned it on: P1dB -34.9 dBm, IIP3 -25.9 dBm at tt.
     - The code-31 level (R31).
     - Stretch row iip3: -17.3 dBm on the extracted core (CI), -18.5 dBm on the schematic
       (doc/linearity.md). Three attempts are recorded (note on IIP3 at code 31), and the row
       stays unmet and pending.
   * - R28
     - low
     - The gain law was S-shaped, with steps from 0.135 to 1.15 dB at one corner.
     - Taps spaced for equal steps at tt (note on the gain law).
     - Codes bench at tt: steps from 0.769 to 0.863 dB (CI). Row monotonic at every
       corner, met.
   * - R29
     - medium
     - The drawn core's wiring costs 2.2 to 2.7 dB of S21 and tilts the band.
     - The core redrawn by hand placement: the caps hung from one line under the rail, the
       stacks drawn with one middle bar, the GCT beside M3 over the gap between Cf1 and Cf2 with
       Cf1's top plate on cha, the RF nets as short wires down to the plates (note on the
       lna_core layout).
     - The README's extraction table: S21 loses 1.42 to 1.82 dB and NF 0.16 to 0.33 dB. The
       NF target is met; the S21 target of 1 dB is not, after three recorded attempts (R36), and
       stands pending as extraction_loss_s21.
   * - R30
     - medium
     - wake_hold and wake_envelope pass by construction and do not cover the ramp.
     - Two rows beside them, each against a static run in the same deck: the envelope over the
       hold in the wake_tone run against the macro awake at code 0 from its operating point,
       and the envelope through the ramp (bench wake_ramp, which starts settled at code 0 and
       steps the request) against the macro at code 31. Windows of 10 periods, each amplitude
       a fit to the simulated points (R40, R41).
     - Rows wake_hold_envelope and wake_ramp_envelope, with known-answer tests that plant a
       spike, met at every corner in the clean-clone CI run of commit e8624af: 0.034 dB at the
       lowest (ff_cold) and 0.052 dB (ss_cold). The first two rows stay as they were.
   * - R31
     - high
     - No string tap can bring vctrl near 0.12 V, because the replica alone drops 0.18 to 0.43 V.
     - At code 31 the GCT filter's input switches from vctrl to 2 uA in 65 kohm inside the DAC,
       through a decoder of kit cells that power-down overrides.
     - Row vctrl_floor reads that node: 0.116 V (ff_cold) at the lowest corner (CI run of commit
       e8624af, with the chip reference stand-in that every bench now shares). Row monotonic, met.
       The wake_vctrl row's LSB (span over 31) now spans the low level and grew to 17 to 23 mV, so
       its error is also given in mV in the datasheet: 5.4 mV at most, under the string's
       smallest step at every corner.
   * - R32
     - high
     - More follower current taken from stage 2 would bring the GCT branch at code 0 near the
       null, and the follower's clip also meets stage 2's drain limit at ff_cold.
     - Stage 2 keeps its 2.5 mA and the follower its current. The follower's sink got its
       headroom back at 1.08 V (note on the follower sink).
     - bench/branch_ratio.sp prints the branch admittance at code 0 over gm3: 0.844 at ss_hot on
       this tree and 0.842 on the first release (``signoff sim ... branch_ratio --schematic``),
       where the review quoted 0.76, so its definition is not ours. Pending as
       branch_over_gm3. The gain minimum stays at code 0 at every corner and crossing.
   * - R33
     - medium
     - A tone through the whole wake runs about 19 minutes a corner, and the budget quoted the
       first release's CPU time.
     - The envelope as the present wake_tone run and a ramp run of its own, whose tone starts
       50 ns before the request. No fault is aimed at a long bench, and the model's wake
       comparison is a bench of its own (model_wake) so that the model faults stay short.
     - CI wall time printed by .ci/run, over the aim of 30 minutes since the drawn DAC and bias
       generator joined every whole-circuit run (pending as ci_time, with its figure).
   * - R34
     - medium
     - The kit's bondpad subcircuit is empty and the fixture had no wire on the RF pins.
     - The pad's capacitance is typed in from the kit's Magic extraction rules (an 80 by 80 um
       pad whose lowest plate is Metal1, 35.0 aF/um2 and 39.6 aF/um to the substrate, 237 fF),
       and a 1 nH, 0.4 ohm wire is on each RF pin.
     - Row package_s11, met.
   * - R35
     - high
     - No fixed cascode level serves both ss_cold at 1.08 V and ff_hot at 1.32 V.
     - vcas tracks M1's VGS (0.85 V at ff_hot to 0.99 V at ss_cold).
     - Operating points of M1, M3 and their replicas at every corner in the note on the cascode
       gates on vcas: every one saturated, the least margin 9 mV (M4's replica, ff_hot).

Drawing the blocks (R36 to R39)
-------------------------------

Found while the core was redrawn and the DAC and the bias generator were drawn, by their own
DRC, LVS and extraction and by a removal study of the core's extracted wiring.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by, and status
   * - R36
     - medium
     - Most of what the hand-drawn core still loses is on M3's gate: 97 fF, of which about
       70 fF are the bottom plates of Cf1 and Cc to the substrate (Metal5, 7.1 aF/um2 plus its
       edges). Removing it regains 0.87 dB at tt; cha's 32 fF, 0.42 dB.
     - None within the drawing: any 8 pF and 2 pF MIM carries those plates. Three attempts are
       recorded in the note on the lna_core layout.
     - Pending as extraction_loss_s21, with the best figure.
   * - R37
     - medium
     - vlevel's 10 pF was one 81.6 um square MIM, 6,660 um2, larger than the kit allows in one
       plate. The DAC had only been simulated, so nothing had checked it.
     - Two plates of 57.7 um, 6,659 um2 together, in the schematic and the layout.
     - DRC of signoff/lna_dac.toml, passed.
   * - R38
     - low
     - The DAC's and the bias generator's schematics carried estimated wire loads, which LVS
       refuses as ideal elements.
     - Removed once the blocks were drawn; the extracted netlists carry the wiring.
     - LVS of both configurations, passed.
   * - R39
     - medium
     - A fault planted in a schematic alone no longer reaches the whole circuit's simulation
       once its block is drawn, since the extracted netlist is what runs.
     - The bias generator's power-down fault patches the schematic and the layout script alike;
       the DAC's divider fault patches the schematic, and the layout script draws each resistor
       at its netlist length. Both faults rebuild the extracted netlists before their run.
     - Both faults caught in CI (README).

Rows that can miss (R40 to R45)
-------------------------------

Found while the rows of the review of the verification were built, by their known-answer tests
and by the runs that built them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by, and status
   * - R40
     - medium
     - The first release's envelope_ratio demodulates the output after linearize has put it on
       the bench's 0.2 ns print grid, which samples the 2.3 GHz tone about twice a period. On a
       stand-in of constant gain it reads above 1.
     - The row stays as it is, since no gate is eased. The new rows fit a cosine, a sine and a
       constant to the simulated points of each window, which reads the stand-ins exactly.
     - Known-answer test envelope_ratio_constant_gain, listed as a known miss; the hold and ramp
       tests, passed.
   * - R41
     - medium
     - A deck cannot run a second analysis after the sequencer's d_cosim: ngspice reports that
       the VVP simulation has already run, the co-simulation comes back with no ports, and
       signoff voids the run. So a static run cannot simply follow the wake in the same deck.
     - The harness puts the co-simulation inside an ``.if`` on sequencer_on, with fixed pins in
       its other branch, so alterparam and reset bring the deck's static run up without it.
     - The two envelope rows. Note on the wake envelope against static runs.
   * - R42
     - medium
     - The model's NF, S11, supply current and wake delay were printed and judged by nothing, and
       no fault was planted in the model's own code.
     - Rows model_nf (against the noise bench at 2.1, 2.3 and 2.5 GHz), model_s11,
       model_supply and model_wake_delay (against the wake bench, which the model bench runs
       itself). A planted slip solves S21 from Y rather than its transpose.
     - The four rows, met at every corner, and the fault caught by model_agreement (clean-clone CI
       run of commit e8624af, the datasheet's model section).
   * - R43
     - low
     - The logic bench never ran the flow's final netlist, with its clock gate cell, buffers and
       hold fixes.
     - The flow bench runs the logic bench and the reset test on 6_final.v with the kit's cell
       models after routing.
     - Rows flow_netlist_logic and flow_netlist_reset, met (CI run of commit e8624af).
   * - R44
     - low
     - The tt parameter table that the logic bench reads was refreshed by hand and had drifted
       5.0 % (core_y) from a fresh tt run, since it was made before the blocks were drawn.
     - The table moved beside the model, was refreshed, and row model_table holds a fresh tt run
       within 1 % of it.
     - Row model_table, met (CI run of commit e8624af).
   * - R45
     - high
     - With the project's Gear integration a 2.3 GHz tone loses gain to the method itself, by an
       amount that follows the step: the settled code-0 gain at tt read 0.4 dB under .sp in a
       static run and 0.1 dB under it beside a waking macro, whose steps were finer, so the hold
       margin read -0.16 or +0.12 dB by the steps alone.
     - The envelope decks set the trapezoidal method and steps of at most 10 ps in the waking and
       the static run alike: within about 0.03 dB of .sp at tt (note on the wake envelope).
     - The two envelope rows, met at every corner (R30).
   * - R46
     - low
     - The datasheet left IREF's drift unstated, said the pin draws nothing in power-down
       (0.32 uA at ff_hot) and folded the stand-in's mismatch unsaid into the spread before trim.
     - The pin table, one-trim paragraph and spread row say so.
     - Datasheet.
