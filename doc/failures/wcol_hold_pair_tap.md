# Write column: n-well left floating when the hold pair came out

| Seen | Cause | Fix |
|---|---|---|
| `signoff run signoff/jervale_wcol.toml` failed LVS (an n-well net with the driver PMOS bodies, apart from VDD) and `wcol_writes` read 1 of 2 bits at two corners, after the hold-high pair was taken out of the tile | The n-tap above the hold pair reached the VDD rail through the mcon that also served the hold pair's VDD contact, and that mcon went out with the pair. The floating well left the cross-coupled PMOS without a body bias, and the weak side of a write no longer rose | The tap keeps its own mcon on the VDD rail. The configuration then passed at every corner |
