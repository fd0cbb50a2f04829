# Gain law: taps spaced for equal steps

The first release's string had 31 equal segments, about 12.9 mV of vctrl a step. The GCT's channel conductance is steep in vctrl where the device turns on and flat at both ends, so the gain law came out S-shaped: at tt the steps ran from 0.31 dB (code 29 to 30) and 0.36 dB (code 0 to 1) to 1.18 dB in the middle (codes 18 to 21), on the tree with vcas and the code-31 level in place (`signoff sim signoff/semper_gain.toml codes --corner tt`, extracted core). An AGC loop sees a loop gain that changes by almost four times across the codes.

We took S21 at 2.3 GHz against vctrl from that run, kept the levels of codes 0 and 30 where they were, and placed the taps in between where the interpolated gain rises by equal amounts, 0.83 dB a step. The segment lengths came out from 0.70 of the old segment in the middle to 2.2 times it next to both ends. Each segment keeps its ratio of rsil to rppd, so the span's temperature coefficient stays as it was. Segment 1 and tap 0 only serve code 31, which now takes the fixed low level, so they kept their size, and the string's total resistance is unchanged, so the code-0 level and the vctrl_ceiling row stay where they were.

At tt the steps now run from 0.769 to 0.863 dB, including the step from code 30 to code 31 (codes bench in the clean-clone CI run of commit ca4e19c). At the other corners the S-curve shifts with the GCT's threshold, so the law is less even there, but the least step stays at 0.437 dB (ff_hot) or more and the range at 22.44 dB or more (same run).
