# ctrl_timing: a cycle cut off by the end of the run

At ss the first corner run reported sae_edges = 0. The transient ran to 92 ns, two nanoseconds into a fifth cycle, so RWL0 had risen but SAE had not fired yet when the run ended. The measurement took that unfinished cycle as a read with no SAE edge.

The deck now stops at 89 ns, in the last precharge phase, and the measurement skips any cycle in which CLK does not fall. A test covers the cut-off cycle.
