# write_margin: cell flips with both write bitlines high

The first write_margin runs at fast NMOS with slow PMOS (kit sf) and 105 C lost 58 of 120 samples to the error "flip toward the wrong state with WBLB low". The bench holds WWL high for the whole run, and once WBLB is released to VDD both write bitlines sit high, which is a 6T-style read of the cell. Our cell is not built to survive that: its pull-downs are 0.5 um long against 0.25 um access devices, and in the chosen assignment MAR is low threshold while MNR is high. At fast NMOS and 105 C the QB node is pulled over the trip point and the cell falls to Q=0 by itself. The post-processor took the side from whichever bitline was lower at the flip, which by a few millivolts was WBLB, and rejected the run.

We now take the side from the direction of the flip (Q falling is a WBL write, Q rising a WBLB write) and keep the first flip of each side. A cell that goes to the written state with both bitlines high reports VDD for that side, which is the honest margin. A flip against the lower bitline by more than a quarter of the swing is still rejected.

This is harmless in the macro as planned, because there is no column multiplexer. Every cell on a raised WWL is written by its own driver, provided the drivers pull one bitline low before WWL rises and hold it until WWL has fallen, which the cycle already requires. Any later change that adds column multiplexing or half-selected writes must revisit it. At 1.98 V and 105 C at kit sf every sample now reports the WBL side at about VDD.
