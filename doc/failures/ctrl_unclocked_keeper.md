# Control: unclocked latch keeper held the input latches stuck

To take the keepers off the latch clock lines, the first low-power cut of jervale_ctrl replaced each clocked keeper with a plain inverter of 0.42/1.0 um devices, fed back from the latch output. The input path that must overpower it is the minimum input inverter's pfet_01v8_hvt in series with the transmission gate, and a long-L NMOS is about as strong as that. At tt the power split showed the input inverters drawing 42 uW instead of 4.5 uW, because latches that had to flip from 0 to 1 sat part way while the latch was open. At ss, 1.62 V and -40 C, ctrl_timing wrote only 2 of its 4 cells and found no read cycle.

The keepers are clocked again (off while the latch is open), so the latch never fights its input. They now take their feedback from the latch output (AL, DL or WEL) instead of a separate inverter, and the transmission gate PMOS is 0.42 um. Both changes cut the clock load without a ratioed fight.
