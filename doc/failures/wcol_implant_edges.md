# Write column: implant enclosure at the left edge and tap space at the bottom edge

| Seen | Cause | Fix |
|---|---|---|
| A run of the kit's implant and tap rules on the tiles and the core of commit 6019dcc, outside signoff, found nsd.5a and psd.5a once each in the write column alone, and in the core nsd.5a once, psd.5a 16 times and diff/tap.11 16 times; signoff's KLayout and Magic decks hold none of the three rules, so both configurations passed | The driver NMOS diffusion (0.12 um) and the latch row's butted tap (0.09 um) were placed from the edge by half the diffusion spacing, while their implants start at the edge, 0.005 and 0.035 um short of the 0.125 um enclosure; the core's left neighbour of each write column brings n implant, not p, to that edge. The tap strip under the lower VSS rail started 0.125 um above the bottom edge, where the cell stack's top row brings its n-well, 0.005 um short of diff/tap.11's 0.13 um | Both start 0.125 um from the left edge and the tap strip 0.13 um above the bottom edge. `layout/implant_check.py` checks the three rules on every tile and the core in `make implants`, part of `make test` |
