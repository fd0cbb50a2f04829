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

The windows are 10 periods of 2.3 GHz (4.348 ns). The first release demodulated its 10 ns windows
after linearize had put the output on the 0.2 ns print grid, which interpolates between the
simulated points. On a stand-in of constant gain, whose points lie 0.2 ns apart, that reads far
above 1 (known-answer test envelope_ratio_constant_gain, a listed known miss, since the row stays
as it is). The new rows fit a cosine, a sine and a constant to the simulated points of each
window, which reads every stand-in exactly.
