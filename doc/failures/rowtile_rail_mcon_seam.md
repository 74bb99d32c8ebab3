# Row tile: rail mcons too close across the shared edge

| Symptom | Cause | Fix |
|---|---|---|
| The tile alone passed DRC, but the scratch assembly of 16 tiles beside the cell stack failed mcon spacing (ct.2 in KLayout, mcon.2 in Magic, 0.19 um) at every shared edge, 96 and 192 times | The rail mcons stood 0.045 um from the edge, so an mcon and its mirror in the neighbouring tile were 0.09 um apart | The rails are 0.295 um wide and their mcons stand 0.095 um from the edge. The SEL line moved up to y = 0.575 to keep its spacing to the wider VSS rail. The assembly is clean in both tools |
