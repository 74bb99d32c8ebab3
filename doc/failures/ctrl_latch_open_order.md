# Control: data latches opened under an enabled write driver

A run of ctrl_timing with a 2 ns high phase, where WWL is still up when CLK falls, showed the latches opening at the same moment as precharge started. In a write cycle DL0 then changed about 0.1 ns before WE_P fell, so the write driver briefly pulled the other bitline low. No cell was disturbed, because every wordline was already low, but it cost a bitline swing in every column whose data changed.

The latches now open on their own gate, PRE0 = NOR(CLK, not WLOFF, WE_P), and precharge runs from PH = NOR(CLK, not WLOFF). After CLK falls in that run, PCHB falls 1.33 ns later, WE_P 1.58 ns, and the latches open at 2.0 ns. This also takes two gates out of the CLK to PCHB path, and CLK to RWL at tt went from 0.75 ns to 0.56 ns.
