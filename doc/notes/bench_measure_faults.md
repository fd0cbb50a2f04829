# Bench measurements: three faults found by the known-answer tests

The known-answer tests in tests/bench_measures.py run the real bench decks on stand-in circuits whose answers are worked out by hand. They found three faults in our own measurement code, each fixed in its bench.

The iip3 bench took its DFT over every point of the linearized 20 to 60 ns record, both ends included, so the window was not a whole number of periods. On a cubic stand-in with a phase shift at the output it read IIP3 0.25 dB high. The last sample is now left out.

The noise bench formed the noise figure from the input-referred noise without checking that any signal reached rfout. A stand-in with a dead output printed 157 dB and no error. The bench now runs an AC sweep first and stops with an error when the gain is under 0.01.

The wake bench watched vctrl against its code-0 level only up to 560 ns after enable, while code 0 is held until the first code step near 588 ns. A stand-in dip of 20 mV in those last 28 ns read as 0 mV. The watch now ends at the first rising edge of b0, and the code-0 level is taken there.
