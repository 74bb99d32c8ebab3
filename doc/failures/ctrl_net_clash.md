# Control: write-enable latch shorted to the write pulse gate

In the first ctrl_timing run every cycle wrote, and WWL0 stayed high until CLK fell. The write-enable latch keeps its state on a node named WEX, and the series node inside the WWLEN NAND had been given the same name, so the two were one net. The latch node was pulled low through the NAND stack whenever S was high, and WEL read as a write in every cycle.

The NAND node is now WWX. When we add a gate to jervale_ctrl we check its inner nets against the latch nets (the input name followed by N, X, Y, FP or FN), because a clash like this one gives a working netlist with no warning.
