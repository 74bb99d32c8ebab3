Design review
=============

Before design work, readers who had only the specification, its limits and
the plan looked for faults in it. Each finding below was fixed in the plan.
The last column names the bench, test or run that covers it, or says
plainly that nothing covers it yet. Rows 1 to 10 come from the first review and
rows 11 and 12 from a second reading of the plan. Row 13 was found in the
first whole-macro run. Rows 14 to 17 come from a reading of the landed
netlists and of ``read_access`` waveforms at ss, -40 C, 1.62 V on the
schematic, and rows 18 to 22 from a review of the plan for the drawn column,
the model and the self-test logic. Rows 23 to 25 were met while the model,
the self-test bench and the drawn sense tile were built. Rows 26 to 30 come
from a review of the plan for the drawn macro, given the landed netlists,
layouts and records of commit 281ad10, row 31 was met while the power
levers were measured, row 32 concerns datasheet statements that the
current netlists no longer bear out, and row 33 comes from a run of the kit's
implant and tap rules, which signoff's decks leave out, on the landed tiles
and core. Row 34 comes from a CI run on another machine in which a planted
fault's rerun of a bench ran past its time-out, and row 35 was met while
that bench's operating point was sped up.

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
       rows ``keeper_loses`` (every sample at least 5x), ``keeper_loses_3sigma``
       (mean minus three sigma of the per-sample ratio at least 2x) and
       ``keeper_holds`` hold ``keeper_contention`` with 30 mismatch samples at
       every corner.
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
     - The replica's bitline carries the extracted column's 15.5 fF of RBL
       wiring and a sense amplifier held in reset. ``read_access``,
       ``macro_rw`` and ``vref_recovery`` run with it and with the extracted
       column.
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
   * - 14
     - Read of row 15 at ss, -40 C, 1.62 V: RWL at half swing 10.72 ns, SAE
       11.41 ns, Q of the read of 1 settled 13.06 ns and of the read of 0
       13.72 ns. The StrongARM's weak tail and the hvt output latch took 2.3 ns
       of the 3.005 ns, and extraction adds capacitance on exactly those nodes.
     - serious
     - Output latch rebuilt as two NAND2 gates with nominal-threshold devices
       and a 0.42/0.5 tail. Faster tails and larger latches cost offset or
       took supply power over 250 uW once the column was extracted. SAE to Q
       is 2.59 ns at ss, 105 C on the extracted column after six designs
       (``doc/sae_to_q_attempts.md``), so the row stays open.
     - The row ``sae_to_q`` holds ``read_access.t_sae_to_q_ns``, SAE at half
       swing to the later of the two reads valid, at most 1.0 ns at every
       corner and both temperature ends, on the extracted column.
   * - 15
     - Two reads 20 ns apart at ss, -40 C. VREF fell from 1.296 V to 0.99 V at
       each SAE and recovered through 10 kOhm with a time constant of about
       6 ns, so the second read started about 15 mV low, by an amount that
       depended on the first word. ``read_access`` starts from a settled VREF
       and saw neither effect.
     - serious
     - TAIL is held at VDD while SAE is low, which stops the bitlines reading
       0 from pulling VREF down through the input pair before SAE (13 mV at
       tt), and VREF's largest source impedance is 5 kOhm, stated in the pin
       table. Decoupling was not raised.
     - The row ``vref_recovery`` holds ``vref_recovery.vref_error_mv``, VREF's
       error as the second SAE starts to rise after an all-zero and after an
       all-one word, at most 2 mV at every corner, run at the stated maximum
       source impedance.
   * - 16
     - Reading a 0 with a weak cell at ss. The read margin budgeted six offset
       sigmas of 6 mV (36 mV), but the amplifier's mean offset is about -10 mV
       at ss and at slow NMOS, fast PMOS, so mean and six sigmas together
       already took 46 mV.
     - moderate
     - The read margin in ``measure/read_access.py`` is now six sigmas of 6 mV
       plus 12 mV of mean offset (48 mV). ``sense_offset`` drives the column's
       own RBL port and takes the trip point as v(RBL) and v(VREF) sampled
       just before SAE rises, with PCHB held high, so the keeper's current
       through the source resistance does not enter the figure.
     - ``read0_weak_cell`` on the new budget. The row ``sense_offset_mean``
       holds the mean of 30 samples of ``sense_offset.offset_mv`` between
       -12 mV and 12 mV, and ``sense_offset_budget`` holds its sigma at most
       6 mV, at every corner on the extracted column.
   * - 17
     - The radio asleep. The specification's leakage row counts the array only,
       and the whole macro's standby current with the clock stopped was not
       measured anywhere. A first deck gave 128 nA (0.50 nA a bit) at ff,
       105 C, 1.98 V.
     - moderate
     - A bench of the whole macro idle.
     - The row ``macro_standby`` holds ``macro_standby.standby_na_per_bit``
       at most 3 nA at ff, 105 C, 1.98 V, and the bench prints the periphery's
       share.
   * - 18
     - More decoupling on VREF as the cure for row 15. The kick is a fixed
       charge, so with 10 kOhm the residue after 18 ns is 306 mV x
       (0.6 pF / C) x exp(-18 ns / (10 kOhm x C)): 15 mV at 0.6 pF, 34 mV at
       1.2 pF and 37 mV at 1.8 pF.
     - serious
     - Less kick at the amplifier inputs and a lower, stated maximum source
       impedance, as in row 15. Decoupling was not raised.
     - ``vref_recovery`` at the stated maximum source impedance, every corner.
   * - 19
     - The offset bench moved onto the column's RBL. The keeper sources 2.3 to
       5.2 uA through the bench's 1 kOhm, so the source voltage at the trip
       point reads 2.3 to 5.2 mV off.
     - serious
     - The trip point is v(RBL) sampled at the column, as in row 16. The mean
       offset row bounds both signs, since a figure that meets a lone maximum
       only by being negative would pass a large offset.
     - ``sense_offset`` and ``sense_offset_mean`` on the extracted column.
   * - 20
     - The self-test controller samples Q at the next CLK rising edge, and a
       model that makes Q unknown at that same edge races it.
     - serious
     - The model holds Q until the fastest CLK-to-Q change at ff, and the
       flow's SDC carries the macro's measured setup, hold and CLK-to-Q.
     - ``bist_bench`` runs every fault with the model's parameters at the
       earliest Q change (ff, -40 C), at typical and at the latest valid Q
       (ss, 105 C); ``tests/test_model.py`` checks that Q holds until
       ``t_q_hold_ns``; ``bist_setup_slack`` and ``bist_hold_slack`` with the
       SDC's macro timing.
   * - 21
     - A deceptive read-destructive fault is never seen by March C-, so a
       bench that expects it flagged can never reach zero failures.
     - serious
     - The bench injects it with the expected verdict 'passes' and lists it as
       a known escape; the read-destructive fault that returns the flipped
       value is injected with the verdict 'fails'.
     - ``bist_bench``, whose fault list marks the deceptive form as an
       expected pass and prints it as a known escape.
   * - 22
     - The planned model fault, a replica discharging cell left open, moves
       access by under 0.7 ns and leaves model agreement unchanged, so nothing
       fails.
     - moderate
     - A slip with a large effect on a model figure that has a row: the write
       driver's foot gate typed VDD instead of WE_P (row 23 tells why not the
       pull-up length), against the row ``model_leakage`` on the model's
       leakage per bit, at most 3 nA.
     - The planted fault ``wdrv_foot_on``, which takes the model's leakage at
       ff to 5554 nA a bit.
   * - 23
     - The pull-up length slip of row 22, planted in the schematic bit cell.
       The drawn column keeps L = 0.5, so the column's extraction no longer
       matches its schematic and stops before any figure is made, which
       signoff does not count as a catch.
     - moderate
     - The planted fault is a slip in a block that is still a schematic
       (``jervale_wdrv``). A slip in a drawn block needs the layout and the
       schematic changed alike.
     - ``signoff extract signoff/jervale.toml jervale_column`` with the
       pull-up patch fails on the L mismatch (run on 2026-12-25); the fault
       ``wdrv_foot_on`` in the faults check.
   * - 24
     - Macro timing for the self-test taken at the corners' own temperatures.
       ``model_check`` at ss runs at -40 C and gives valid Q 3.838 ns after
       CLK, but ss at 105 C gives 4.194 ns; ff at -40 C gives the first Q
       change at 1.630 ns, earlier than at the ff corner's 105 C. A bench or an SDC
       built from the corner runs alone checks a window narrower than the
       macro's.
     - moderate
     - The bench's slowest and fastest parameter files and the SDC's input
       delays on Q come from ``model_check`` at the temperature ends of ss and
       ff (``--at temp=105`` and ``--at temp=-40``).
     - ``bist_bench`` and ``bist_flow`` with those files, named in them.
   * - 25
     - The drawn sense tile, read at every corner: the mean offset was -22 to
       -29 mV against 15 mV, because DR, OUTR and the TAIL line carried more
       wiring than their partners.
     - moderate
     - A met2 ballast of about 2 fF on DL. Balancing the wiring alone left
       -17 mV. The ballast costs 77 ps of access at ss, 105 C and 1.5 uW.
     - ``sense_offset_mean`` at every corner and at the crossings
       (``doc/crossings.md``).
   * - 26
     - ``macro_power`` at tt once every leaf is drawn. The whole-macro benches
       simulate the typed levels, which join the leaf extractions with ideal
       nets, so the wires between tiles (WLOFF, the predecode lines, the write
       driver enable, SAE_RAW, RWLD, each 50 to 110 um) are in no netlist a
       locked row sees, and at 0.2 fF/um they draw more than the margin.
     - serious
     - Each drawn assembly is listed with its own layout key, so the benches
       that instantiate it simulate its flat extraction. Until the core is
       listed, the typed levels keep wire estimates for the nets between
       tiles (PRED, PREDB and WDEN 165 um each, RWLD 62 um, the predecode
       lines 47 um).
     - Not covered yet. The core is drawn and passes
       ``signoff/jervale_core.toml``, but it is not listed in
       ``signoff/jervale.toml``, because its flat extraction would make
       ``macro_rw`` take about 45 minutes a corner (``doc/core.md``), so the
       wires between its tiles are still estimates in the whole-macro rows
       (``signoff/pending``, ``core_layout``).
   * - 27
     - The faults check once the write column is drawn. A patch to the
       schematic alone stops at LVS, which is no catch, and the sense fault
       edits a table that the redrawn sense tile replaces.
     - serious
     - A circuit fault in a drawn tile patches its schematic and its layout
       script together. The write column's foot slip no longer draws any
       current once the bitlines keep the last data (row 31), so the
       model-moving fault is now a flavour slip in the SAE buffer of the
       control block, which is still a schematic. The new row tile carries a
       layout fault of its own.
     - The faults check of every configuration: ``ctrl_sae_buffer_nominal``
       (``model_leakage``, 4.0 nA a bit at ff in a scratch run),
       ``rowtile_rwl_open`` (LVS of ``signoff/jervale_rowtile.toml``),
       ``sense_quad_gate`` (LVS of ``signoff/jervale_column.toml``).
   * - 28
     - ``macro_power`` at tt when the periphery is drawn. The extraction
       penalty on the blocks still on estimates uses up the 2.78 uW margin:
       the typed core with its row tiles extracted drew 252.9 uW.
     - serious
     - A power table by block with each lever's measured worth, before the
       tiles are listed (Supply power by block). The write drivers now keep
       the last data on the latched WE, 15.4 uW less. Ending RWL sooner and a
       smaller SAE buffer were measured and not taken.
     - ``supply_power`` at tt on the drawn leaves, and the goal
       ``supply_power_goal`` (200 uW) printed.
   * - 29
     - SAE to Q at ss and 105 C on the extracted column: 2.66 ns after SAE,
       with three gates after OUTL and long met2 trunks on the latch nodes.
     - serious
     - Q is driven by a copy of the output NAND2 on OUTL, and the sense tile
       is redrawn shorter, with a stage table on an extracted scratch tile
       before the tile was fixed (Column, section on the sense tile). The
       1.0 ns row keeps its limit and its record of attempts.
     - ``read_access.t_sae_to_q_ns`` at every corner, the goal
       ``access_time_goal`` (3.0 ns) printed.
   * - 30
     - The area sum: with today's 219.7 um2 sense tiles the core alone is
       7,127 um2, and the macro comes to about 9,300 um2.
     - moderate
     - Every tile has a size budget that sums to 8,000 um2, and the sense
       tile's is 157 um2.
     - The tiles' and the core's areas from their configurations: the sense
       tile is 153.9 um2 and the core 7,815.9 um2
       (``jervale_core.area_um2``). The macro's ``area_um2`` comes with its
       own configuration, not built yet (``signoff/pending``).
   * - 31
     - The write bitlines left at the last data with the driver feet still on
       the write pulse: the bitline that the new data wants high rises inside
       the write cycle, while the selected write wordline is up.
     - serious
     - The feet take the latched WE (WDEN), so the drivers switch to a
       write's data in the precharge phase before it, after WLOFF, and nothing
       moves in the write cycle itself.
     - ``wordlines_low_first`` at every corner: -3.5 to -4.7 ns with the feet
       on the write pulse, 8.37 ns at worst with WDEN (``ctrl_timing`` run
       outside CI, Supply power by block).
   * - 32
     - Datasheet statements the current netlists break: supply power on the
       drawn core, WE setup after a read, the energy split, the standby
       inputs.
     - serious
     - Each names its netlists; failing cases say so.
     - Nothing in CI yet.
   * - 33
     - Three of the kit's rules that signoff's decks hold none of: the write
       column's implants enclosed its left-edge diffusion and tap by 0.12 and
       0.09 um (nsd.5a, psd.5a, 0.125), and its tap strip stood 0.125 um from
       the stack's n-well in the core (diff/tap.11, 0.13).
     - moderate
     - Both start 0.125 um from the left edge and the tap strip 0.13 um from
       the bottom edge.
     - ``make implants`` (``layout/implant_check.py``) on every tile and the
       core, in ``make test``; its tests in ``tests/test_implant_check.py``.
   * - 34
     - ``model_check`` took about 10 minutes a corner (52.9 run minutes for
       the five in the CI run of 1a85eb5) against its 15-minute time-out,
       and in a CI run on a slower machine the SAE buffer fault's rerun at
       fs did not finish, so the fault check failed. With the sparse
       solver the read-path decks spent most of their time in true gmin
       stepping at the transient operating point.
     - moderate
     - Every ``model_check`` deck and ``benches/read_access.sp`` use KLU
       (``.options klu``), and the read-path and read-access decks give the
       control block's and replica's precharge state as ``.nodeset`` guesses;
       the bench takes about 3 minutes at tt.
     - The README's table of runs and run minutes, from the last CI run.
   * - 35
     - The 14 (``read_access``) and 16 (``model_check``) other cells of row 15
       had no stored value, so the operating point chose it: storing 1 at ss
       105 C, storing 0 at tt and fs -40 C, and the access time moved by 3.7 to
       6.4 ps between the two.
     - moderate
     - Both decks set these cells to store 1 with ``.ic``, the state with the
       longer access time. ``read0_weak_factor`` is 4.6 to 7.5 % lower with them
       storing 0, still above 1.7; that state is not run in CI.
     - ``benches/read_access.sp`` and ``benches/model_check/read_path.sp``;
       the scratch runs in ``doc/failures/read_access_load_state.md``.
