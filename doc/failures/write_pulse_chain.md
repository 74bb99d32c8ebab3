# Control: write pulse delay chain too slow, and slow to reset

The first delay chain used 4.0 um pull-downs in its four slow stages. At tt the chain took 8.8 ns, so the write pulse ran until CLK fell (8.9 ns at WWL), and it took 1.5 ns to reset, which would have shortened the next pulse after a short low phase.

The slow pull-downs are now 1.35 um long, which gives a chain delay of 3.0 ns at tt, 3.8 ns at ss and 4.2 ns at fast-N slow-P 105 C (kit sf), the slowest corner for this chain. Every slow stage also has a reset PMOS driven straight from S, so the chain resets in 0.2 ns at tt and 0.4 ns at ss instead of rippling through the stages.
