# ctrl_timing: operating point reached only through ngspice's transient fallback

The ctrl_timing bench starts with CLK low, so the control block, the decoder, the wordline and write drivers and the dummy wordline all sit in the precharge state at the operating point. At fs (slow NMOS, fast PMOS, -40 C, 1.62 V) that operating point was not found by Newton's method. Direct iteration, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice then ran its transient operating point, which converged. At tt, ff and sf direct iteration and dynamic gmin stepping failed and true gmin stepping converged. Only ss converged directly. Direct iteration still failed at tt with a DC iteration limit of 1000, so the iteration was not merely slow.

The transient fallback left the fs run close to the right state but not settled. PCHB, SAE and RWLEN were some tens of microvolts off the rail, and the cell nodes that carry a `.ic` were 20 uV below ground, where they are otherwise held exactly.

## Cause

There are two positive feedback paths that Newton's method, started from zero on every node, does not settle:

- the phase loop, from PH through PCHB, the write and read wordline enables, the dummy wordline and its detector (DOFF) back through WLOFF and WLOFFB to PH
- the SAE latch (SAEQ, SAEQB) and its buffer to SAE

With CLK low both paths are broken (CLKI holds both enables low and PH resets the latch), so the precharge state is the only DC solution. That holds only once CLK and CLKI have settled, though, and until then the iteration moves back and forth between the two states of each loop. No node lacks a DC path, so nothing in the circuits is wrong.

Nodesets were added one group at a time to an operating point run of the bench (the signoff deck with its transient cut to 20 ps, outside signoff, with signoff's ngspice start-up settings). The table gives how the operating point converged.

| Nodesets | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| none | true gmin | direct | true gmin | true gmin | transient fallback |
| phase loop | direct | direct | direct | direct | true gmin |
| SAE latch and buffer | true gmin | direct | true gmin | true gmin | transient fallback |
| both | direct | direct | direct | direct | direct |

The four crossings that `make crossings` runs (fs hot, sf cold, ss cold at 1.98 V, ff hot at 1.62 V) also converged directly with both groups, and before them needed dynamic or true gmin stepping at three of the four.

## Fix

The bench now gives `.nodeset` guesses for PH, PCHB, DOFF, DOFFB, WLOFF and WLOFFB, and for SAEQ, SAEQB, SAEX, SAEXB and SAE, at their precharge levels. A nodeset only guides the first iterations, so the solution is the same one as before. The circuits are unchanged.

The figures before and after are below, on the schematic, from `signoff sim signoff/jervale.toml ctrl_timing --corner C` with the cells of commit dbb748c, without and with the nodesets (2026-12-25). The fs run before the change is signoff's fs deck without the nodesets, run by ngspice outside signoff with signoff's start-up settings and the same post-processor. Every run wrote its four cells and saw one SAE edge, and only the read wordline delay at fs moved, by 0.3 ps. With the nodesets every one of these runs found its operating point by direct iteration.

| Corner | wl_low_margin_ns | t_wwl_pulse_ns | t_clk_rwl_ns |
|---|---|---|---|
| tt before | 6.693 | 3.156 | 0.5432 |
| tt after | 6.693 | 3.156 | 0.5432 |
| ss before | 5.694 | 4.073 | 0.8562 |
| ss after | 5.694 | 4.073 | 0.8562 |
| ff before | 7.099 | 2.759 | 0.4626 |
| ff after | 7.099 | 2.759 | 0.4626 |
| fs before | 6.581 | 3.202 | 0.6459 |
| fs after | 6.581 | 3.202 | 0.6462 |

The other whole-periphery benches were not changed or rerun. The logs of 56 earlier `read_access` runs (sign-off corners and characterisation) show the same weakness short of the fallback. Most reached their operating point through true gmin stepping and two needed source stepping, but none used the transient fallback. The `vref_recovery` deck starts from stored states without an operating point.
