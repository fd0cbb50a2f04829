# Wake envelope against static runs: the second analysis that d_cosim refuses

The rows wake_hold_envelope and wake_ramp_envelope compare the output envelope of a waking macro
with the settled gain of the same macro at the same corner, so the first plan ran the wake, then
set the sequencer harness's bridges to fixed levels with alterparam and reset, and ran a short
static transient in the same deck. Every run of it lost its static part. ngspice printed "This VVP
simulation has already run and can not be reused" when the second analysis started, the
co-simulation came back with 8 and 6 ports against none ("mismatched XSPICE/co-simulator input
counts: 8/0"), and signoff voided the run on those lines. A small deck with the harness alone
showed the same for a second `tran` without reset and for an `ac` before the `tran`, so a deck
with the sequencer in d_cosim gets one analysis.

We then tried a second macro beside the waking one in wake_tone, held static on its own supply,
reference and tone. Its windows shared the waking macro's time points, but the run doubled, and
`signoff sim ... wake_tone --corner tt` stopped at signoff's 30 minutes before it ended.

The harness now puts the sequencer, its bridges and d_cosim inside `.if (sequencer_on == 1)`,
with fixed sources for pd and the code pins in the `.else` branch. After the wake the deck sets
sequencer_on to 0 and static_code to the reference code with alterparam, and reset parses the
circuit again without the co-simulation, so the static transient runs from an operating point
with pd low and the code fixed. A deck of the harness alone checked this before the benches were
changed (the static run's pins read their fixed levels, and no co-simulation message appears).
For the ramp the harness can also hold pd low while the sequencer runs (pd_held), so wake_ramp
starts from an operating point that is awake at code 0 and stays there through the sequencer's
synchroniser and hold until the request steps.

The first runs of the new rows at tt then disagreed with themselves. The static code-0 gain read
-9.545 dB in the static run and -9.261 dB in the second macro of the earlier attempt, against
-9.146 dB from .sp in the codes bench, and the hold's margin came out -0.164 dB against the one and
+0.120 dB against the other. A static run of 300 ns printed every window within 0.01 dB of
-9.54, so nothing was settling. The difference was the integration. The project's Gear method
damps the 2.3 GHz tone by an amount that depends on the step, and its error control picks finer
steps in a waking run than in a quiet static one. Static runs of 60 ns at tt read -9.520 dB with
Gear and steps of at most 20 ps, -9.177 dB at 5 ps, and with the trapezoidal method -9.240 dB at
20 ps, -9.174 dB at 10 ps and -9.155 dB at 5 ps. Both envelope decks now set the trapezoidal
method and bound the step at 10 ps in the waking and the static run alike, which puts the tone's
gain within about 0.03 dB of .sp and makes the two runs' steps the same where nothing moves. The
wake bench still reads its own tone at code 31 under Gear (row function), where the loss makes
the gain read low, the safe side of that row's lower limit: 17.10 dB at tt against 17.31 dB from
the model's .sp figures in the clean-clone CI run of commit 8708d8a.

The windows are 10 periods of 2.3 GHz (4.348 ns). The first release demodulated its 10 ns windows
after linearize had put the output on the 0.2 ns print grid, which samples the tone about twice a
period. On a stand-in of constant gain that reads above 1 (known-answer test
envelope_ratio_constant_gain, a listed known miss, since the row stays as it is). The new rows fit a cosine, a sine and a constant to the simulated points of each
window, which reads every stand-in exactly.

Two slips in the harness were met on the way. The first hold selector was written
`{1 - pd_held}*v(pd_bridge)`, and ngspice put the expression in without parentheses, so pd read
1 - v(pd_bridge). The known-answer stand-ins then stayed asleep through the hold and the ramp
(margins near 50 dB), and the selector is now `(1 - {pd_held})*v(pd_bridge)`. The model bench's
first run of bench/wake.sp lost the sequencer, because the harness names the co-simulation's
image through $ROOT and the bench had put the root in for the deck alone. It now writes a copy of
any included file that names $ROOT into the run folder with the root put in.
