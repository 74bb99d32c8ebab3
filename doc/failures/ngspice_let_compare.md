# ngspice: a comparison in let is a redirect

The first ctrl_timing deck counted the written cells with `let cells_ok = (q00 > half) + ...`. In the control language `>` redirects output, so ngspice wrote a file named `half)` in the run folder and reported "ambiguous input redirect". Comparisons in `let` must use `gt` and `lt`.
