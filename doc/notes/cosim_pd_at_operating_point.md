# pd low at the operating point under d_cosim

d_cosim sets every output to 0 when it starts, and Icarus only drives its outputs once the transient has begun. With pd on bit 5 of the wrapper's output vector as it is, pd sat at 0 V at the operating point and rose about 1 ns later, once the reset from rst_n reached it. The analog blocks would have started awake and had only until the enable edge to reach their power-down state, so a wake bench would begin from a state far kinder than a real power-down (RF gates still partly biased rather than at 0 V). The sequencer_cosim bench showed it as a pd crossing near 1.2 ns, which its first pd measure picked up in place of the power-down edge.

We now send the complement of pd on bit 5 (lna_sequencer_cosim.sv) and invert it back with `~pd_d` on the d_cosim node list in bench/sequencer_harness.inc. The 0 that d_cosim starts with then reads as powered down, and pd is at VDD from the operating point on. The bench measures the lowest pd before enable rises from time 0 (pd_before_enable, 1.2 V at tt), and its pd measures start after the enable edge.
