# The kit's cell models in Icarus

The kit's standard-cell Verilog models feed their flip-flops and latches through the delayed nets of `$setuphold` and `$recrem` in the specify blocks (delayed_CLK, delayed_D, delayed_RESET_B). Icarus 13 prints "sorry: ifnone with an edge-sensitive path is not supported" for every such path and still compiles, with the delayed nets joined to the pins, so the gate netlist of the sequencer passes the logic bench and the reset test with no unknown output.

When the specify blocks were cut from a copy of the models to quiet those messages, the delayed nets were left undriven and every flip-flop stayed X through reset: the reset test counted 6 unknown outputs on the gate netlist (pd and code, run by hand with tools/logic_bench.sh's compile lines). The script therefore compiles the models as shipped and keeps the messages in the compile log.
