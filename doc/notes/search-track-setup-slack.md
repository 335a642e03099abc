# Tracking step in the path into the code

The first tracking RTL set the code to the threshold of the moved null on the edge after the vote: the rank, the step table, the raised or lowered null with its saturation, the 40 quarters of the threshold and the code's saturation at 63, all in one cycle. The flow gave a setup slack of -1.11 ns at the slow corner (ss_100C_1v60), from rank[1] to code[3].

The moved null is now registered a cycle ahead of the code. The path into it ends at the saturation of the null, and the path into the code starts from that register with only the 40 quarters and the code's saturation. The window grew from 19 to 20 cycles, the most it may take, with the DAC still given 30 ns at the new threshold before cal_done rises. The flow now meets setup with 0.92 ns, and the worst path ends at moved_level.
