# The kit's cell models in Icarus

The kit's standard-cell Verilog models feed their flip-flops and latches through the delayed nets of `$setuphold` and `$recrem` in the specify blocks (delayed_CLK, delayed_D, delayed_RESET_B). Icarus 13 prints "sorry: ifnone with an edge-sensitive path is not supported" for every such path and still compiles, with the delayed nets joined to the pins, so the gate netlist of the sequencer passes the logic bench and the reset test with no unknown output.

When the specify blocks were cut from a copy of the models to quiet those messages, the delayed nets were left undriven and every flip-flop stayed X through reset: bench/logic_reset_tb.sv counted 6 unknown outputs (pd and the five code bits) on that netlist, in a run by hand with the compile line of tools/logic_bench.sh. The script therefore compiles the models as shipped and keeps the messages in the compile log.
