# DAC amplifier: output stage in triode at code 31

The NMOS common-source output stage has to hold the buffer output at a few tens of mV at code 31, so it runs in triode there and its gain falls below 1 unless it is in weak inversion. Two earlier attempts failed. With the output device matched to the mirror load (16 um by 4 um) the loop gain at code 31 was 1.8 at ff_hot. With a wide long device (48 um by 1 um) in weak inversion, its gate sat 0.22 V below the load diode at ff_hot and code 0, which pushed the load mirror into triode. The first stage then gained about 3, and at code 31 the loop gain was 0.93, so the loop no longer held the output. The loop-gain bench flagged both cases as having no valid loop gain.

Four changes fixed it. The output device is now short and wide (24 um by 0.2 um). Its higher threshold keeps its gate within 0.08 V of the load diode at every corner, and it still runs in weak inversion, so its gain at code 31 is 1.3 (ff_hot) to 4.6 (ss_cold). Tap 0 moved up to about 22 mV, so the output sits at 38 to 50 mV at code 31. The feedback divider sets a gain of 2 rather than 3, which raises the loop gain by half. The tail current is 10 uA and the nulling resistor is 20 kohm. With these changes the DC loop gain is at least 23 dB at code 31 and 36 dB at code 0, the phase margin is at least 78 degrees, and the closed-loop bandwidth is at least 3.6 MHz (bench/dac_loop.sp, `signoff sim`, schematic, every corner, with the design of that day). The output source later grew to 20 uA (see the note on the DAC wake undershoot), and the README gives the current phase margins with their run.

At the crossing of ss transistors with bcs passives, 1.08 V and 85 C (make crossings) the loop gain at
code 31 fell to 9.5, under the 10 that bench/dac_loop.sp needs before it reads a phase margin, so the
bench printed no margin there. The bcs string sets tap 0 lower, and the output stage ran deeper in
triode. Tap 0's resistor grew from 14.2 to 17.9 um, which lifts every tap by about 5 mV and vctrl by
about 10 mV (0.862 to 0.873 V at code 0 at ss_hot). The output now sits at 50 (ff_hot) to 63 mV (ss_cold) at code 31, and the loop gain at
code 31 is 14.6 at that crossing and 16.9 (ff_hot) to 42 (ss_cold) at the five corners, with phase
margins of 85 to 94 degrees (`signoff sim ... dac_loop`, schematic DAC, a design copy of the bench
that also printed the loop gain at 10 Hz and the output at code 31). vctrl at code 0 rose to 0.873 V
at ss_hot, under the 0.9 V ceiling, and the range at ff_hot grew from 21.55 dB (CI run of commit
388820c) to 21.83 dB (codes bench at ff_hot, `signoff sim`, merged extracted core), because the GCT is a little more on at code 0 and still off at code 31.
