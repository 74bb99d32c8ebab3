# Core: met3 pass-throughs narrower than the rule at their corners

| Symptom | Cause | Fix |
|---|---|---|
| The first assembly failed met3 width (m3.1 in KLayout, met3.1 in Magic, 0.3 um) 48 and 32 times, at every bend of the odd columns' RBL and the even columns' Q on met3 | Each segment was drawn as a 0.3 um box that ended at the centre line of the next one, so every bend lost its outer corner and left a 0.15 um step | Each segment now runs half a width past both of its end points, so the boxes overlap in a full square at each bend. KLayout and Magic find no met3 error |
