# CI time on the extracted core

Once every whole-circuit row ran on the extracted lna_core, the clean-clone `bash .ci/run` grew from 16 minutes to about an hour on this machine's 8 cores. signoff simulates the extracted transistors finger by finger, and the core has about 500 fingers (M3 88, M1 77, the buffer sink and its cascode 86 each), so every time step costs several times what the schematic's multi-finger instances did. In that run a wake at one corner took 10 to 15 minutes, the wake_tone bench 15 to 18 minutes, the kick bench up to 15 minutes at ss_cold, a codes run about 2.5 minutes and a trim sample about 30 seconds.

The trim bench was cut first. It now sets the trim pins with `alter`, so no reset is needed between the 16 operating points, and only the two operating points it reports get the short transient check. At tt on the extracted core that took a sample from 50 s to 28 s with the same 16 currents to five digits. A tmax of 2 ns in place of 0.2 ns in the wake transient gave the same figures (gain 16.271 dB, hold -0.0130 mV at tt) but saved little time, so the wake bench was left as it was.

What is left is the fingers themselves. Fewer, wider fingers in the RF devices and their replicas, or a shorter transient plan for the wake and wake_tone benches, are the ways to bring CI back towards the specification's 30 minutes. Neither is in this change.

With the model bench (about 3 minutes a corner, most of it the transistor run at every code), the
logic and flow benches and the model and logic faults, the clean-clone run of commit 388820c took
4141 s: 3373 s for the whole-circuit rows and 638 s for the three whole-circuit faults, of which
the bias fault's wake at tt is the longest.

The fingers were the cost. Magic writes each finger as an instance of its own, and the 521 fingers
of the core fall into 34 groups whose members have the same model, sizes, gate and bulk, and whose
drain and source join the same two nets (a finger drawn the other way round, with its areas and
perimeters swapped, belongs to the same group). Each group is one device in parallel, so
tools/merge_fingers.py (`make merged`) writes it as one instance with m, and
signoff/semper_gain.toml gives that netlist as lna_core's extracted one. signoff matches it against
the schematic in every run (netgen: circuits match uniquely) and keeps Magic's capacitors as they
are. The codes bench at tt gave the same S21 and S11 at every code, to the six digits it prints, on
Magic's netlist and on the merged one (`signoff sim ... codes --corner tt`, the same tree, with a copy
of the configuration that leaves out the extracted key), and tests/merge_fingers_tests.py checks in ngspice that the
kit's model with m carries exactly the current of the fingers one by one. One run at one corner took
190 s for wake (10 to 15 minutes before) and 370 to 390 s for wake_tone (about 20 minutes before),
and the clean-clone CI run of commit 09ef3e0 took 1220 s: 925 s for the whole-circuit rows and 152 s
for the three whole-circuit faults, with both configurations at SIGNOFF PASS. The run of commit
81544de, with the DAC's tap 0 raised, took 1312 s (971 s for the rows, 183 s for the faults), and
that of 3e098fb 1274 s.

Under mismatch each merged instance draws one threshold and mobility shift with its sigma divided by
the square root of m, which is the spread of m independent fingers in parallel to first order, and
one width and length shift for all its fingers, as the schematic's multi-finger device does.

The bias fault now fails the power-down row (one corner, a short transient) in place of
function_typical, whose wake run at tt was the longest single run of the fault phase.

The clean-clone run of commit 2da8aa8 took 7181 s on the machine of a later session, with nothing
else running, against 5373 s for commit e8624af, whose circuits and benches were the same. The ramp
bench alone ran 2,485 to 3,397 s a corner there, against 1,990 to 2,390 s. A list schedule of that
run's own bench times over 8 workers, in the order signoff starts them, gives 6131 s for the rows
against the 6112 s measured, and three other orders of the project's rows, longest first among them,
give 6131 to 6666 s, since the rows' 49,000 s of ngspice time fills the 8 workers to the end. So
only less simulation shortens the rows. Outside signoff, the measurement tests now run 8 decks at a
time instead of 2 (390 s to 122 s), and `make sim` checks the bench and corner names before it draws
and extracts the layouts, so the two refusals that test-make checks take no time.

The planted faults run after the rows, and the two aimed at the model took 510 and 534 s there,
because signoff runs a fault's corners two at a time and the model bench ran its seven ngspice
decks one after another, the 32 codes of the whole circuit (about 95 s a corner) the longest.
The bench now runs them side by side, the codes in two halves, and its tt figures
(`make sim BENCH=model CORNER=tt`) match the CI run of 2da8aa8 line for line.

On that machine a ramp corner took up to 57 of the 60 minutes that signoff allowed it, and a
second clean-clone run (of commit c58c205), which shared the machine with two other runs, lost
the ramp and the packaged kick at ss_cold to their time limits. The ramp bench may now run 90
minutes a corner, and the tone and packaged kick benches 45, in signoff/semper_gain.toml.

The stop's clean-clone run of commit 6b9e101 did not end within CI's 7200 s. The cost was
not the transistors alone. `rusage` on a 40 ns piece of the ramp deck at tt (the run folder of
`signoff sim ... wake_ramp --corner tt`, tone from 10 ns) gave 58.9 s of analysis with ngspice's
default sparse solver, of which 26.6 s was LU factorisation and 27.8 s loading the devices: the
extracted DAC's 1,393 and the bias generator's 314 wiring capacitors make a matrix that the
default solver factors slowly. With `.option klu` the same piece took 27.1 s (2.0 s factorising),
with the same 4,679 time points and 12,174 Newton iterations and the tone's fitted components and
vctrl the same to eight digits. The codes bench at tt took 53 s in place of 105 s, with range_db
26.4528 and s11_max_db -11.9256 from both. Every whole-circuit deck except the two noise decks
(bench/noise.sp, bench/model_noise.sp) now sets `.option klu`, since ngspice 45 refuses a noise
analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'"); the DAC loop's
AC deck, on the DAC alone, is left as it was.

`signoff sim` of every changed bench at tt with KLU (and powerdown at ff_hot) printed the figures of
the CI run of commit e8624af to the digits of the results table: S21 15.929 dB, range 26.453 dB,
ringing 1.17e-4 (a kick run with klu in signoff's options line, the same option), tone hold margin
0.1172 dB, ramp margin 0.0825 dB, IIP3 -17.88 dBm, power-down 2.7111 uA and the model's agreement
rows; trim read 8.424 to 8.580 mA over its 30 samples at tt (the table: 8.423 to 8.580 over all
150). Two figures moved: the model's table drift read 0.0004 % against 0 before, and wake_hold's
margin is a fraction of a microvolt: 0.86 uV at tt in the e8624af run and 1.23 uV with KLU, and at
ff_cold, its lowest corner, 0.092 uV with the default solver, 0.238 uV with KLU and 0.124 uV with
KLU at reltol 1e-5 (copies of the bench's ff_cold run folder with the option line changed). The
row's margin is thus of the size of the integration's own error, and positive in all three runs.

The clean-clone run of commit 31f9285, the first with KLU, took 2742 s with nothing else running
(2423 s for semper_gain's rows, 134 s for its faults), every configuration at SIGNOFF PASS. A ramp
corner took 1,091 to 1,158 s there, against 2,485 to 3,397 s in the run of 2da8aa8, and the rows
printed the envelope margins of that run (ramp 0.0522 dB at ss_cold, tone hold 0.0340 dB at
ff_cold) and a wake_hold margin of 0.238 uV at ff_cold, its lowest corner.
