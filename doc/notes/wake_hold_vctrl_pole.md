# Wake hold: vctrl crept up from below at the end of the hold

Project rows wake_hold and wake_envelope missed by a few uV (-0.019 mV at ff_cold) and by 0.008 %
(ff_hot) after three changes that each left some creep (note on the wake hold's step edge). Both
read the end of the hold as the code-0 level, so any rise of vctrl in the last part of the hold
reads as a miss.

A design deck beside bench/wake.sp (schematic, ff_cold, `signoff sim`, vctrl and the DAC's and
GCT branch's inner nodes printed every 10 ns) split the creep between the two ends of the replica.
From 400 to 580 ns after enable vctrl rose 21 uV. The DAC amplifier's output gave 14 uV of it:
its tap (the string top at code 0) rose 3 uV and its feedback node 9 uV, so the amplifier's input
offset was still settling from below after its undershoot at 335 ns. The other 7 uV came through
the GCT gate: the channel nodes, kicked to +117 mV when M3's gate came up, decayed with about
52 ns, and their pull on the GCT gate held the gate filter's far end 17 uV under vctrl at 400 ns
and 4 uV at 580 ns, a current of about 1 nA out of vctrl's 9 kohm source that died away. Every
part of the creep is a slow approach from below, and each is small, so moving any one of them
leaves the others.

vctrl had no slow pole of its own (10 fF), so it followed every slow settling of the amplifier and
the branch one for one. We put 10 pF (cap_cmim) on vctrl. With the replica's 1/gm of about 9 kohm
it makes a pole near 85 ns, slower than the tails above, so vctrl comes down from VDD after a wake
and is still falling at the end of the hold, 0.12 mV over its settled level at ff_cold. The hold
then ends at vctrl's lowest point so far, which is what the rows ask. vctrl is outside the
amplifier's loop, so the loop is not loaded at its crossover, and the phase margin is 85.7 deg at
ff_hot, the worst corner (dac_loop bench, which runs the DAC and bias generator as schematics, CI
run of commit 3e098fb). A code step now settles in about 85 ns, which smooths the ramp, and vctrl
is within 0.034 LSB of code 31 at 2 us at every corner (clean-clone CI run of commit 3e098fb).

The runs were `signoff sim signoff/semper_gain.toml wake`, one corner each, before tap 0 of the
string was raised, the extracted ones on Magic's netlist as it comes, before the fingers were
merged. On the schematic with 4 pF the row still missed by 0.0020 mV at ff_cold, so that pole was
too fast. With 10 pF it read +0.00040 mV at tt, +0.00095 at ss_hot and ss_cold, +0.000034 at
ff_hot and +0.00012 at ff_cold, and on the extracted core +0.00091 at tt, +0.00023 at ff_hot and
+0.00017 at ff_cold.

The margins are a fraction of a uV because the hold ends at the lowest vctrl, and a falling vctrl
gives a margin of zero or just over it, not a larger one. The rows wake_hold_envelope and
wake_ramp_envelope were added beside these for that reason (note on the wake envelope against
static runs). In the clean-clone CI run of commit 3e098fb (merged extracted core) wake_hold reads 0.000085 mV (ff_cold) to 0.0023 mV (ss_hot), and
wake_envelope 1 at every corner.
