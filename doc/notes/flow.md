# Sequencer power-down power from the flow

The first run of the sequencer through the stock flow (flow/config.mk without CTS_ARGS, run by hand with `make -C $FLOW_HOME ... finish` and judged with the script's OpenSTA session) routed clean with positive slack at both corners, but its power-down power at the fast corner came to 14.3 uW, 10.9 uA at 1.32 V, against the plan's share of 3 uA. Nine buffers sat on the free-running clock, ahead of the clock gate: CTS built a tree for the gate's clock pin and another for the two synchroniser flip-flops, and then put three delay buffers on the second to balance it against the gated tree. Each buffer draws about 1 uW at 32 MHz, and in power-down all of them keep toggling.

No register on the free-running clock talks to one on the gated clock, so that balancing buys nothing. flow/config.mk now hands CTS the gated net alone (`-clk_nets clock_gate.gated_clk` in CTS_ARGS), and the clk port drives the clock gate and the two synchroniser flip-flops directly. The next run gave 4.78 uW, 3.62 uA, with 4.15 uW of it in the synchroniser's clock pins and 0.59 uW in the clock gate (`python3 flow/run_flow.py` on this tree, then `signoff sim signoff/semper_gain.toml flow`, both with the same figures). Slack and routing stayed clean (setup 23.18 ns at slow, hold 0.101 ns at fast, no violations).

On the way there was a second trap. With enable held low by case analysis, OpenSTA does not carry the held clear through a register: it takes the first synchroniser flop, whose input is tied high, as a Q that sits at 1, so the clock gate looks open and the whole gated tree toggles (16.1 uW). The script now sets every register output still by hand, which is what the asynchronous clear does.

What is left is still above the plan's 3 uA. Every flip-flop of the kit draws about the same on its clock pin, so the two synchroniser stages set the floor. Together with the transistors' 1.84 uA at ff_hot the macro stays at about 5.5 uA against the 10 uA limit. The estimate leaves out the charge of the clk wire, which the chip's clock driver supplies, and leakage above -40 C, because the fast Liberty exists at -40 C only. Both corners are judged with the one SPEF that the flow extracts.
