# DOE: pull-down interaction aliased onto MAL

In the first full run of the threshold flow the six factors sat on L8 columns 1 to 6, with MAL on column 3. Column 3 is the interaction of columns 1 and 2, which held MNL and MNR. Hold SNM only rose (by about 70 mV) in the trials where both pull-downs were high threshold, because the smaller lobe is set by the weaker side. The flow therefore reported a hold SNM half-effect of -17 mV for MAL, a device that is off at hold, and the write margin showed a -13 mV effect on the empty column from the MAL with MAR interaction.

We moved the factors to columns 1, 2, 4, 7, 5 and 6 and left column 3 empty. The interactions within each pair (MNL with MNR, MAL with MAR, MRD with MRA) now all fall on column 3, which the report prints beside the equations, and none of them biases a main effect.
