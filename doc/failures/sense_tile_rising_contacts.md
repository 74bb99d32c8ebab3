# Gate contacts of two rows on one level

| Symptom | Cause | Fix |
|---|---|---|
| After the hold PMOS row was given gate contacts above its diffusion, DRC of the tile found mcon spacing (0.19 um, ct.2 and mcon.2) and li spacing (li.3) errors at two points | A rising QIB contact of the hold PMOS row landed 0.18 um from the QIB gate contact of the output NMOS row on the same met1 level, and the same for QI | A rising contact within 0.36 um of a contact of its own net on that level is joined to it in li and gets no mcon of its own. The region beside a short gate (under 0.35 um) contacted above its row is 0.43 um instead of 0.42 um, so that its rising li clears the contact li beside it by 0.17 um |
