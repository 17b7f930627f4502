====================================
newcornerleak design review findings
====================================

1 Scope
=======

This table holds the findings of the review of the architecture (R1 to R12), of the second
review of the plan (S1), and of the runs of the first cells with bad data (B1 to B9), each with
its failing case, its severity, the fix made or the reason for none, and the test or run that
covers it. A row whose cover comes with a later part of the project names that part, and the
part stands on signoff/pending until it is built.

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

   * - B1
     - high
     - A record of sg13g2_inv_8 whose VDD current was NaN passed ``check_record``, because a
       comparison with NaN is always false, and ``liberty.write`` then wrote ``value : nan;``.
       ``batch`` read the printed text ``nan`` as a number.
     - Every source current, source level, node voltage and device quantity of a record must be
       present and finite before any bound is applied, and each bound is written so that NaN
       fails it. A probe value that is not finite rejects its state. ``liberty.write`` refuses
       a power that is not finite and positive, and a printed value that is no number is an
       unknown line of the batch output, which rejects its state.
     - ``tests/test_values.py``: the record, probe, batch-output and written-value cases.
   * - B2
     - high
     - ``newcornerleak kit`` printed PASS with ``value : nan;`` in a written library, and a kit
       value of NaN passed the test for a positive value.
     - Every leakage value read from a Liberty file, written or shipped, must parse as a finite
       positive number, or the read stops with an error that names the file, cell and state.
       ``kit.compare`` checks both sides again.
     - ``tests/test_values.py``: written values of nan, inf, abc, 0 and a negative number, and
       kit or written values of NaN, inf, 0 and a negative number. ``tests/test_kit.py``: five
       faulty kit tables.
   * - B3
     - medium
     - ``model.worst`` picked the passing point from [passing, NaN] and the NaN point from
       [NaN, passing].
     - A point error refuses a model or reference value that is not finite and a reference that
       is not positive, and ``worst`` refuses an error that is not finite.
     - ``tests/test_values.py``: both orders, and each value that is not finite.
   * - B4
     - high
     - ``validate`` with the sg13g2_nand4_1 batch file emptied printed PASS with 226 points
       compared instead of 2034. A corner outside the grid, or no ``--corners``, was skipped.
     - ``validate`` compares exactly every unseen point for every state of every cell, reads a
       grid file only with the knots of the corner table, and names every missing or extra
       record. ``--corners`` is required, a listed corner of the section outside the grid is an
       error, and so is a list without a corner of the section.
     - ``tests/test_validate.py``: the emptied file, one missing and one extra reference, a grid
       of other knots, a corner 0.1 mV below the grid and one on its edge, and no corners.
   * - B5
     - high
     - A cached record of sg13g2_inv_8 at standby_hot whose power was multiplied by 1000 was
       written into the library. With the acceptance bounds set to zero, ``characterise`` still
       reused 16 cached records that failed them.
     - Every record read from a cache file or a records file passes the acceptance checks again.
       Its power must also equal the power that its source currents deliver, its levels and
       outputs must be those of its state, and its key must match it. A record that fails makes
       the file an error that names it. Grid and batch files hold each record's source currents
       and levels, and their power is checked against them when read.
     - ``tests/test_cache.py``: the scaled power, a record under another key, zero bounds, and
       ``characterise`` refusing a changed cache file before libngspice starts.
       ``tests/test_validate.py``: scaled and NaN powers in grid, batch and records files.
   * - B6
     - medium
     - The op that resets the diagonal gmin after source stepping was never checked.
     - The lines of that op must show dynamic gmin stepping started and ended, completed or
       failed, because that routine sets the diagonal gmin back to gshunt before its last
       iteration either way, and source stepping must not run again. Otherwise the step stops.
       sg13g2_inv_8 at 50 C, 0.95 V in the mos_tt grid is a case whose reset op ends in a
       failed transient op, and the next record shows no shunt.
     - ``tests/test_simulator.py``: line lists that pass and fail, a reset op that returns an
       error, and the inverter case.
   * - B7
     - medium
     - ``pytest.approx`` allows 1e-12 absolute by default, so tests of values in W or A passed at
       almost any value. The floor tests passed with a floor of 0, and a spline over T instead
       of 1/T passed every model test.
     - Every ``approx`` of a physical value gives ``abs=0`` or a bound in the quantity's scale.
     - The floor tests of ``tests/test_written.py`` and the interpolation tests of
       ``tests/test_model.py`` fail on those two faults. The rescue test at 15.9 pW holds its
       1e-3 (measured -8.4e-7).
   * - B8
     - low
     - Two tests repeated the code that they tested: the parts adding up to the total, and the
       channel formula of one PMOS.
     - The remaining part of one device is compared with a hand sum of its junction, GIDL, GISL
       and avalanche currents times their drops, and the terminal currents of every recorded
       device with the sums of their parts.
     - ``tests/test_written.py``: XN0 of sg13g2_nand4_1 in state 0111 and XP0 in state 1111 at
       standby_hot, which fail with drain and source swapped or PMOS Ids left mirrored.
   * - B9
     - low
     - Limits without a case just past them: the supply range, the grid's knot count, order,
       range and sections, an unseen point on a knot, the batch temperature, the error paths of
       the kit's tables, and the library-against-records agreement (tested at 2e-5 and 2e-4).
     - A case just past and just inside each limit. The grid supplies now have the range of the
       corner supplies (0 to 2 V).
     - ``tests/test_corners.py``, ``tests/test_model.py``, ``tests/test_batch.py``,
       ``tests/test_kit.py`` and ``tests/test_written.py`` (agreement at 1.01e-4 and 0.99e-4).

3 Runs
======

The figures of row S1 come from the records that ``make`` wrote at commit 32b3c07 on this
machine (build/records/typ_1p20V_25C/sg13g2_nand4_1.json).
