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
       than 10 % of its final current, up to the end of the hold, less the code-0 level. It misses
       by some tens of uV, because vctrl still creeps up towards its code-0 level at the end of
       the hold, so it is pending. Rows function and wake_vctrl are met.
   * - R3
     - high
     - Long-channel mirrors feeding minimum-length RF devices lose 30 % of current at ss_hot,
       because Vth falls with L in this kit.
     - Each RF bias diode is a replica of its device (same L and finger width), inside the stage's
       own subcircuit. Long mirrors copy diodes of their own L.
     - Rows s21_max at ss_hot, supply_trimmed (pending: M3's and the buffer's drain voltages
       still move their currents with VDD) and untrimmed_spread at every corner. M1's replica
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
       and the ramp), run by make test-rtl. The logic bench row is not built yet (pending).
   * - R7
     - medium
     - The CI budget left out fault reruns, and a transient trim search would cost 3,000 CPU s.
     - Trim searches 16 operating points in one run, each checked by a short transient from it.
       iip3 runs at tt only, and no fault is aimed at trim.
     - CI wall time, printed by .ci/run: 968 s on this machine's 8 cores, with every bench at every
       corner, 150 trim samples and the fault rerun.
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
     - The channel nodes are treated as bias nodes: 10 kohm against 4 pF, about 40 ns.
     - Row wake_bias at every corner.
   * - R12
     - medium
     - The sequencer's clock ran in power-down, and 14 flip-flops at 32 MHz draw more than the
       power-down limit at the fast corner.
     - The sequencer gates its clock in power-down, so only the synchroniser toggles.
     - tests/sequencer_tb.sv checks that the gated clock is still while pd is high. The flow's
       power estimate is not built yet (pending).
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
     - Not built yet. The drawn core stands on the pending list with this rule in its reason.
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
       amplifier's input-referred noise over 4kT0R with T0 = 290 K, at every corner. The model
       must use the same definition when it is built.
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
       hold) at every corner.
