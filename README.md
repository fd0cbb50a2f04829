# SEMPER-GAIN

SEMPER-GAIN is a hard macro for the receive path of a 2.4 GHz radio on IHP SG13G2: a continuously
variable-gain LNA for 2.1 to 2.5 GHz, running from 1.08 to 1.32 V over -40 to 85 C. The gain is set
by a gain-control transistor (GCT) in series with an rsil resistor across the second stage, between
two cap_cmim capacitors. Its channel resistance shunts the stage and detunes the interstage node, so
a 5-bit code moves the gain over more than 20 dB. A string DAC drives the GCT gate from a span
referenced to the GCT's own threshold, a mirror bias generator with a 4-bit trim feeds every stage,
and a SystemVerilog sequencer wakes the macro at the lowest gain and ramps it to the requested code.

```
            Lg (coil)                 Ld1 (coil)                Ld2 (coil)
 RFIN ──────┤├── lna_input_stage ─────┬────── lna_gain_stage ───┬───── lna_output_buffer ── RFOUT (50 ohm)
                 (cascode, Ls coil)   │       (CS + GCT branch) │       (source follower)
                                      │            ▲ vctrl
 CLK32, EN, CODE_REQ ─► lna_sequencer ─► CODE[4:0] ─► lna_dac (string + Miller buffer + GCT replica)
                              └─► PD ─► lna_bias ◄─ IREF, TRIM[3:0] ─► stage and DAC bias currents
```

## Results

Every figure below is from the schematic (transistor-level netlists with estimated wire loads), made
by `signoff run signoff/semper_gain.toml` in `bash .ci/run` on a clean clone of this tree. Nothing is from an extracted layout or the
model yet, because neither exists. Worst means the worst of the five corners (tt, ss_hot, ss_cold,
ff_hot, ff_cold) and, for trim, of 30 mismatch samples at each.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| S21 at code 31, lowest over 2.1 to 2.5 GHz | at least 11 dB | 15.29 dB | 13.27 dB (ss_hot) | met |
| control range at 2.3 GHz | at least 20 dB | 23.07 dB | 20.64 dB (ff_hot) | met |
| least step of S21, code k to k+1 | at least 0 dB | 0.185 dB | 0.092 dB (ss_cold) | met |
| noise figure at code 31, highest over band, 290 K source | at most 5.0 dB | 2.83 dB | 3.85 dB (ss_hot) | met |
| S11 over band, every code | at most -8 dB | -12.52 dB | -9.62 dB (ss_hot) | met |
| drain current error 1 us after enable, ramp running | at most 1 % | 0.017 % | 0.115 % (ss_cold) | met |
| vctrl error 2 us after enable | at most 1 LSB | 0.0 LSB | 0.0002 LSB (ss_hot) | met |
| supply current after trim, 30 samples a corner | 8.075 to 8.925 mA | 8.44 to 8.57 mA | 9.07 mA (ff_hot sample 2) | missed, pending |
| power at code 31 | at most 20 mW | 10.60 mW | | met |
| power-down current, VDD plus IREF pin, ff_hot | at most 10 uA | | 4.45 uA | met |
| gain of the whole circuit woken by the sequencer | at least 11 dB | 15.90 dB | 13.90 dB (ss_hot) | met |
| mu, 0.1 to 20 GHz, all 32 codes | at least 1 | 1.025 | 1.018 (ff_cold) | met |
| DAC amplifier phase margin, codes 0, 15, 31 | at least 60 deg | 90.3 deg | 84.8 deg (ff_hot) | met |
| stage-2 ringing after an input kick, all codes (project row) | at most 0.01 | 1.1e-5 | 1.2e-5 (ff_cold) | met |
| output envelope during the wake over its code-0 level (project row) | at most 1 | 1.0 | 1.0 | met |
| vctrl against its code-0 level during the wake (project row) | at least 0 mV | -0.061 mV | -0.083 mV (ff_cold) | missed, pending |
| IIP3 at code 31 (stretch) | at least -12 dBm | -16.7 dBm | | missed |
| S22 at code 31 (stretch) | at most -10 dB | -9.0 dB | -7.68 dB (ff_cold) | missed |
| supply spread before trim, sigma over mean (reported) | | 3.0 % | 3.4 % | |

The model agreement, logic bench and flow rows have no bench yet and stand on the pending list.

## Setting up

The machine needs ngspice, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT` and the
sign-off command `signoff`, which is a tool the project needs and does not carry. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

```
bash .ci/run     # installs the packages it uses, builds, signs off and tests
make test        # the tests: sequencer testbench, bench measurement tests, make checks, signoff run
```

`make codes` prints S21 at 2.3 GHz and the worst S11 over the band for each of the 32 codes at tt.
`make sim BENCH=name CORNER=name` runs one bench at one corner, and refuses an unknown bench or
corner. `make pending` prints what is not met or not built.

## Layout of the tree

| folder | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: coil, lna_input_stage, lna_gain_stage, lna_output_buffer, lna_core, lna_dac, lna_bias, semper_gain |
| rtl/ | lna_sequencer.sv and its d_cosim wrapper |
| bench/ | the ngspice benches and the sequencer harness for d_cosim |
| signoff/ | semper_gain.toml, the locked limits file and the pending list |
| tests/ | sequencer testbench, known-answer tests of the benches' measurements, planted fault |
| doc/ | design review table and notes on each design failure met |

## Not met or not done

- Supply current after trim misses for 2 of the 30 mismatch samples at ff_hot, which stay above
  8.925 mA even at trim 0. M3's and the buffer sink's currents still follow VDD through their
  drain voltages, and that spread plus 3 % of mismatch just overruns the trim range.
- vctrl still creeps up towards its code-0 level at the end of the hold, so it sits up to 0.08 mV
  (0.007 LSB) below that level while the stages are awake, and the project's wake_hold row misses.
- vctrl at code 0 reaches 0.94 V at ss_hot, above the specification's 0.1 to 0.9 V control.
- The drawn core (with DRC, LVS, extraction and the extracted-core rows), the real-number model,
  the logic bench, the sequencer's flow run and three of the four planted faults are not built.
- The blocks have not been run at the crossings of the specification's ranges.
- The stretch rows IIP3 and S22 miss.

Each of these stands in signoff/pending with its reason and best figure.
