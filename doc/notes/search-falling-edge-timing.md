# Falling-edge samples and the vote's timing

The first cut of the search that samples `sign` on both clock edges had a two-flop synchroniser clocked on the falling edge, whose output fed the vote's adder and compare directly. That path had half a clock period, and the flow's final report gave a setup slack of -0.52 ns at the slow corner (ss_100C_1v60), from the second falling-edge flop through the vote to code[5].

The second flop of the falling-edge synchroniser now clocks on the rising edge. The vote then times a whole cycle from both synchronisers, and the sample reaches the vote at the same edge as before, so the logic bench's vote cases did not change. The first flop still has half a cycle, less its setup time, to settle from metastability. The flow now meets setup with 1.37 ns at the slow corner, and the worst path is the input delay of `sign` into the falling-edge flop, which only bounds the path into the synchroniser.
