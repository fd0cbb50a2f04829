# d_cosim output delay

d_cosim adds its own output delay, 1 ns unless the model sets `delay`. In the first sequencer_cosim run at tt, pd rose 1.35 ns after enable fell, almost all of it this default. The harness now gives `delay=200p`, about a flip-flop's clock-to-output time, and the same run gives 0.55 ns. Every bridge and d_cosim model in a deck should carry explicit delays for this reason.
