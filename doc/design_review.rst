Design review
=============

Before design work, readers who had only the specification, its limits and
the plan looked for faults in it. Each finding below was fixed in the plan.
The last column names the bench, test or run that covers it, or says
plainly that nothing covers it yet. Rows 1 to 10 come from the first review and
rows 11 and 12 from a second reading of the plan. Row 13 was found in the
first whole-macro run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A write to word k, then any cycle, with inputs launched just after CLK
       rising. CLK falling opened the latches, dropped WE_P and restored the
       write bitlines while WWL[k] was still falling, so the cell just written
       saw a 6T-style read and the next row's select could glitch.
     - serious
     - The write pulse is self-timed inside the high phase. A dummy wordline at
       the far end of the array gives WLOFF, and only then do the latches open,
       WE_P fall, the bitlines return high and precharge start.
     - ``macro_rw`` with inputs launched 0.3 ns after CLK rising and opposite
       data in adjacent words. The row ``wordlines_low_first`` holds
       ``ctrl_timing.wl_low_margin_ns``, the least time from every wordline
       below 10 % of VDD to the first write bitline rise or latch output move,
       at or above 0 at every corner.
   * - 2
     - The DOE ran at typical, where leakage is about a hundredth of its value
       at the limit's condition, so no leakage constraint bound and the
       tie-break handed every disputed position to the read delay solution.
     - serious
     - Each response is taken where its limit binds. Each program carries every
       constraint, its solution set is every feasible assignment near its
       optimum, the sets are intersected with a widening tolerance, and the
       chosen cell is simulated again at every condition.
     - Flow tests in ``doe/tests``: a leakage constraint that binds only at ff,
       an infeasible program that must exit non-zero, two seeds that choose the
       same cell. The flow's report, ``doc/threshold_assignment.md``.
   * - 3
     - A minimum pull-up leaks about the whole limit at ff, 105 C, 1.98 V, and
       a minimum pull-up against a high-threshold access device flips only near
       WBL = 0 V at slow NMOS, fast PMOS, -40 C. Sizing after the DOE would
       have fitted the DOE to another cell.
     - serious
     - Every length is fixed before the DOE from leakage against channel length
       and a write sweep. The pull-up gets a long channel, and write margin is a
       DOE response.
     - The sizing runs in ``doc/cell_sizing.md``. ``write_margin`` with 30
       samples at every corner.
   * - 4
     - A read of 0 at slow NMOS, fast PMOS, -40 C. The kit's ``sf`` section is
       fast NMOS with slow PMOS and ``fs`` the reverse, so the keeper rule was
       checked at the easy corner.
     - serious
     - Rules name the devices. The keeper loses by 5x at ss and at slow NMOS,
       fast PMOS cold, and by 2x at 3 sigma each way, and holds at ff hot and
       fast NMOS, slow PMOS hot.
     - ``read_access`` at every corner, the fs corner at -40 C included. The
       keeper's contention and hold at every corner and its 3-sigma case come
       from the sizing runs in ``benches/sizing/`` (``doc/column.md``), which
       CI does not run. A sign-off row for them is pending.
   * - 5
     - All mismatch samples of a DOE trial ran in one ngspice process, where the
       kit's mismatch is drawn once when the netlist is read, so every sigma was
       zero.
     - serious
     - Samples are 20 copies of the cell in one deck, each drawing its own
       mismatch.
     - Flow test: 30 copies of a 0.42/0.15 nfet_01v8_lvt give a threshold sigma
       near the kit's, and a trial with no spread fails.
   * - 6
     - SAE only buffered the replica inverter, so when SAE ended RWLD the
       replica bitline recovered, SAE fell and RWL could fire again.
     - moderate
     - SAE is a latch, set by the replica and reset only in precharge, and it
       gates RWLEN.
     - The row ``sae_once`` holds ``ctrl_timing.sae_edges``, the SAE rising
       edges in a read cycle, at exactly 1 at every corner. ``macro_rw`` at
       every corner.
   * - 7
     - Address 8 decoded onto row 0 still read back 512 good bits, because in a
       checkerboard and its inverse rows of equal parity hold equal data.
     - moderate
     - ``macro_rw`` runs in march order: write the checkerboard ascending, read
       each word and write its inverse, read the inverse.
     - ``tests/test_march.py`` checks that every read of the schedule follows a
       write of the same word. The planted fault ``decoder_drop_a3`` reads A3
       as 0 in the predecoder and must fail ``function_typical``.
   * - 8
     - The write margin bench swept WBL only, so the other side's devices and
       their mismatch were never tested.
     - moderate
     - Each side is swept in turn, and the smaller flip voltage is printed.
     - The measurement's test: a cell with one access device of low threshold
       reports its worse side, with that side swept first and then second.
   * - 9
     - The leakage bench holds 289 cells for 256 bits, and dummy and replica
       cells used most of the periphery's share.
     - moderate
     - The budget counts instances. Dummy and replica cells store their
       low-leakage value, and periphery devices off in standby have long
       channels or high threshold.
     - ``array_leakage`` prints its current by block beside the per-bit
       figure.
   * - 10
     - Five whole-macro transients of 64 cycles and faults at every corner could
       take CI past an hour.
     - moderate
     - ``macro_rw`` is timed at ss and each bench has its minutes set. Faults
       are aimed at short rows.
     - The README's table of runs and CPU minutes, from ``report.json``.
   * - 11
     - Reading a 0 with a weak data cell and a strong replica cell: the plan
       sets a margin for reading a 1 only, so a cell 15 % weak against a
       replica 15 % strong leaves RBL above VREF at SAE.
     - serious
     - VREF and the replica trip are set so that RBL at SAE lies below VREF
       by six offset sigmas for a 4-sigma weak cell against a 3-sigma strong
       replica.
     - The row ``read0_weak_cell`` at every corner and both temperature ends:
       ``read_access.read0_weak_factor``, how many times slower than the
       replica a data cell may discharge and still lie 36 mV below VREF at
       SAE, must be at least 1.7. The read current spread behind 1.7 comes
       from a 30-sample mismatch run at slow NMOS, fast PMOS, -40 C
       (``doc/column.md``).
   * - 12
     - Only the data column is drawn and extracted, but the replica, which
       sets most of the access time, keeps estimated wire loads. A replica
       bitline 1.5 times its estimate moves access time by about 0.8 ns
       unseen.
     - moderate
     - After extraction the replica bitline gets the extracted column's wire
       and junction capacitance and a dummy sense input load, and
       ``read_access`` and ``macro_rw`` run again with it.
     - Pending: the column is not drawn yet.
   * - 13
     - Alternating reads and writes at 50 MHz, tt: the first whole macro drew
       342 uW against the 250 uW limit, mostly in a sense amplifier sized for
       offset alone and in latch clocks switching every cycle.
     - serious
     - Smaller sense amplifier that preamplifies before it latches, earlier
       replica trip, data latches clocked only ahead of a write, shorter
       write-pulse chain and lighter write-driver enable.
     - ``macro_power`` at tt (row ``supply_power``) and ``sense_offset`` at
       every corner.
