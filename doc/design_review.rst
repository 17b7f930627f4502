====================================
newcornerleak design review findings
====================================

1 Scope
=======

This table holds the findings of the review of the architecture (R1 to R12) and of the second
review of the plan (S1), each with its failing case, its severity, the fix made or the reason
for none, and the test or run that covers it. A row whose cover comes with a later part of the
project names that part, and the part stands on signoff/pending until it is built.

2 Findings
==========

The findings are listed in the following table, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - sg13g2_nor4_2 at 0.90 V, -40 C, mos_tt, states 0101 and 1101: the direct operating point
       and both gmin steppings fail, and a transient fallback gave nA where pA is right.
     - A record is accepted only by its residuals: KCL at every net from the device terminal
       currents, device powers against source power, and the output rail. The transient op is
       never a result, and it is cut to 10 ps so that a failing op returns at once.
     - ``tests/test_simulator.py``: both states accepted at that corner, and a planted false
       solution (VDD current of 10.7 nA against pA device currents) rejected.
   * - R2
     - medium
     - standby_cold was a grid node, so no named corner tested interpolation in both axes.
     - Supply knots at 0.75 V to 1.75 V in 0.10 V steps (corners.toml). standby_typ and
       standby_hot lie between knots in both axes, standby_cold and standby_worst on the
       temperature edge between supply knots.
     - ``tests/test_model.py``: no unseen point is a knot, and the corners lie as stated. The
       unseen-point run of ``make validate``.
   * - R3
     - medium
     - One batch run per state would need 16,524 runs on CI's 2 cores.
     - One ``ngspice -b`` run for each cell, model section and point steps every state with
       ``alter``. Batch results are cached by deck hash.
     - CI's own time, given in each closing note.
   * - R4
     - medium
     - The position term counted ON devices towards the rail for PMOS, which reverses the order
       of the one-input-high states of sg13g2_nor4_2.
     - Not built yet. The ranking counts the ON devices between the OFF device and the output of
       its stage, for both polarities.
     - Comes with the ranking (pending row ``plan:study:ranking``): a ranking test on the states
       0001, 0010, 0100 and 1000.
   * - R5
     - medium
     - Eleven states of sg13g2_nor4_2 at standby_cold had equal scores, so the reported minimum
       depended on list order.
     - Not built yet. The gate term adds the width of ON devices whose channel sits at the rail
       opposite their gate, ties are reported as ties, and Spearman's correlation uses average
       ranks.
     - Comes with the ranking (pending row ``plan:study:ranking``): a test of the tie rule and of
       the correlation with ties.
   * - R6
     - low
     - The hot-corner fault was credited to the unseen-point check, which never sees a corner
       deck.
     - Each corner's records are compared with the model at the corner's temperature and supply
       (``make validate``). The simulator also compares the temperature that ngspice announces
       for every op with the corner's, and stops on a mismatch.
     - The ``hot_corner_at_25C`` fault of signoff/newcornerleak.toml, caught by the temperature
       comparison when the standby_hot libraries are built.
   * - R7
     - low
     - The record held the parts of the device currents but not the terminal currents or iavl,
       which the device power needs.
     - The record holds ide, ige, ise, ibe, ids, igs, igd, igb, igidl, igisl, ijs, ijd and iavl
       of every device.
     - The device-power check on every record at run time, and ``tests/test_simulator.py``.
   * - R8
     - low
     - Per-cell files of one corner with one library name give OpenSTA warning 1140 when read
       together.
     - Each per-cell library is named after its corner and cell, and ``merge`` ignores the
       library name.
     - signoff's Liberty check reads the merged libraries. The OpenSTA script that reads every
       per-cell and merged file in one run comes with the all-cells part (pending row
       ``plan:check:opensta_read``).
   * - R9
     - low
     - A kit release that changes only sg13g2_moslv_parm.lib would reuse old cache records.
     - The deck hash covers every file under the kit's ngspice models and osdi folders, the
       .spiceinit and the ngspice version.
     - ``tests/test_deck.py``: a change to a nested model file, to an osdi file and to the
       .spiceinit each changes the hash.
   * - R10
     - low
     - A shipped corner that missed its median would vanish from the signoff configuration.
     - Every corner of corners.toml has a [[corner]] entry, which carries ``lib`` only when the
       corner is built and passes.
     - ``tests/test_project.py``: the configuration lists every corner with its supply,
       temperature and process, and every corner without a library stands on the pending list.
   * - R11
     - low
     - The resolution floor of the split was finer than the 10 fW that the record checks hold,
       and a re-solve after other states moved a 0.15 pA result by 0.7 %.
     - ``split.resolution_floor`` is the larger of the acceptance bound (10 fW, or 1e-3 of the
       state's total) and the change of the part on a re-solve, and a part below it is printed
       as "below resolution" with the floor.
     - ``tests/test_written.py``: the floor at the acceptance bound, a larger re-solve change,
       and parts just below and just above the floor. The re-solve with abstol ten times smaller
       comes with the split report (pending row ``plan:study:resolution_floor``).
   * - R12
     - low
     - State, op and point counts did not match the cells and the grid.
     - Counts corrected in the plan.
     - None needed.
   * - S1
     - medium
     - No check covered the channel and gate parts of the split. A simulator that negates the
       PMOS terminal currents but leaves ids mirrored gives a channel part of -216 pW on
       sg13g2_nand4_1 in state 1111 at typ_1p20V_25C, and every check on totals still passes.
     - The channel part of that state is compared with the power from the VDD source and its
       gate part with the power from the input sources, within 2 %. The run of section 3 gave
       215.56 pW against 216.38 pW and 101.74 pW against 101.74 pW.
     - ``tests/test_written.py``: the comparison on the built record, and the same record with
       the PMOS channel currents left mirrored, which must fail it.

3 Runs
======

The figures of row S1 come from the records that ``make`` wrote at commit 32b3c07 on this
machine (build/records/typ_1p20V_25C/sg13g2_nand4_1.json).
