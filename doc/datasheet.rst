=========================
newcornerleak data sheet
=========================

1 Contents of this release
==========================

This release characterises sg13g2_inv_8 and sg13g2_nand4_1 at standby_hot (mos_tt, 0.90 V,
85 C) and typ_1p20V_25C (mos_tt, 1.20 V, 25 C), and fits their leakage over temperature and
supply for the mos_tt section. Every other cell, corner, study and check of the design stands on
signoff/pending with its reason.

2 Measured accuracy
===================

The figures in the following table were made by ``.ci/run`` on a clean clone of commit 9c201f4
on 2026-12-19, with an empty HOME, on this machine (277 s). The bounds are the design's.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - measured
     - bound
   * - kit median at typ_1p20V_25C (18 states)
     - 4.96 %
     - 40 %
   * - fitted model at unseen points, worst of 2034 (mos_tt)
     - -0.185 % (-0.037 pA), sg13g2_inv_8 state 1 at -32.5 C, 0.80 V
     - 5 % or 1 pA
   * - corner records against the model, worst of 36
     - +0.008 %, sg13g2_inv_8 state 0 at typ_1p20V_25C
     - 5 % or 1 pA
   * - sg13g2_nand4_1 state 1111 at typ_1p20V_25C, channel part against VDD power
     - 215.56 pW against 216.38 pW
     - 2 %
   * - the same state, gate part against input power
     - 101.74 pW against 101.74 pW
     - 2 %
   * - every written library against its records (8 files)
     - all agree
     - 1e-4 relative

In the mos_tt grid of the same run (2,376 points of both cells), 2,370 points converged
directly, 5 by gmin stepping and 1 by source stepping, and one point needed Sparse 1.3. Of the
2,034 batch references, 3 needed Sparse 1.3 and 2 needed abstol 1e-15 A.

3 Operating point method
========================

3.1 Solve order
---------------

Every record is accepted only by its residual checks (KCL at every net from the device terminal
currents, device powers against source power, output within 10 % of its rail). The ways to a
solution are tried in the order of the following table, and the record names the one that gave
it. Each limit is a count.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - rung
     - way
     - record field ``start``
   * - 1
     - op from the previous solution of the session, with ngspice's own gmin and source
       stepping
     - previous solution
   * - 2
     - up to six solved states of the same corner, nearest first: solve one, then walk the
       differing inputs to the state in ten steps
     - ramp from STATE
   * - 3
     - the same state 50 mV or 5 C away: solve there and walk supply or temperature in ten steps
     - ramp from T C, V V
   * - 4
     - two ops in a row, the second of which must converge directly
     - second op of two
   * - 5
     - rungs 1, 4 and 3 again with Sparse 1.3 in a freshly loaded deck
     - first op after a fresh load, and as above
   * - 6
     - one op with abstol 1e-15 A, with each solver
     - first op after a fresh load, with ``abstol`` 1e-15

Batch reference runs use rungs 1, 4, 3 (supply only) and 6 in separate ``ngspice -b`` runs, with
source stepping switched off.

3.2 Simulator facts the method rests on
---------------------------------------

The behaviours of ngspice 45 and of the kit's PSP models in the following table were measured on
this machine and shaped the method. The last column names the test that covers each one, or says
that none does.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - fact
     - covered by
   * - KLU and Sparse 1.3 each fail a few points that the other solves directly at the design's
       tolerances, so KLU is tried first and Sparse 1.3 next. sg13g2_inv_8 in state 1 at 110 C,
       1.05 V fails with KLU alone.
     - ``tests/test_rescue.py``: ``test_klu_alone_fails_inverter_high_at_110C`` and
       ``test_ladder_reaches_inverter_high_at_110C_with_sparse``
   * - At a few points no op meets abstol 1e-16 A with either solver. sg13g2_inv_8 in state 1 at
       -32.5 C, 0.80 V is one, and its record at 1e-15 A agrees with the batch run within 1e-3
       and passes every residual check at 10 fA.
     - ``tests/test_rescue.py``: ``test_last_rung_solves_at_abstol_1e15`` and
       ``test_last_rung_agrees_with_the_batch_run``
   * - Gillespie source stepping ends by setting the diagonal gmin to the device gmin, 1e-15 S
       from every node to ground, for every later op of the circuit. After such an op the
       session runs one op with gmin stepping alone. Dynamic gmin stepping sets the diagonal
       gmin back to gshunt (0) before its last iteration, whether that iteration converges or
       not, so the reset holds even when that op ends in a failed transient op.
     - ``tests/test_rescue.py``: ``test_reset_after_source_stepping_leaves_no_shunt`` and
       ``test_without_the_reset_each_high_input_leaks_to_ground``. ``tests/test_simulator.py``:
       ``test_reset_whose_transient_op_fails_leaves_no_shunt``
   * - PSP reports the currents of a device whose drain sits beyond its source (below it for
       NMOS, above it for PMOS) with drain and source swapped, and the currents of PMOS devices
       with the sign of the mirrored NMOS device. The record undoes both.
     - ``tests/test_simulator.py``: ``test_on_pmos_source_current_flows_in``,
       ``test_nor4_reversed_pmos_state_is_accepted`` and the ``reverse`` tests.
       ``tests/test_written.py``: ``test_terminal_currents_are_the_sum_of_their_parts``
   * - The PSP devices carry gmin (1e-15 S) from drain to source, which is not in their reported
       currents. It stays below the 10 fA of the residual checks at every supply of the grid.
     - No test. The net residual check on every record bounds its effect at 10 fA.
   * - ngspice's transient op is never a result. It is cut to 10 ps, so a failing op returns at
       once.
     - ``tests/test_simulator.py``: ``test_transient_op_is_rejected``. The length of the cut op
       has no test.
   * - ngspice announces the temperature of every op, and the simulator stops when it differs
       from the corner's.
     - ``tests/test_simulator.py``: ``test_deck_temperature_disagreeing_with_point``, and the
       ``hot_corner_at_25C`` fault of the signoff configuration
