# $isunknown on a concatenation in Icarus

In Icarus 13, `$isunknown({pd, code})` returned 1 while both signals held known values, so the sequencer testbench's reset checks failed on a correct design. Small cases gave the same answer for any concatenation written inside the call, even `{1'b1, a}`, while a single signal gave the right one. The testbench now tests for X and Z with a reduction XOR, `(^{pd, code}) !== 1'bx`, which is X as soon as one bit is X or Z.
