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

The figures in the following table were made by ``.ci/run`` on a clean clone of commit deb80dd
on 2026-12-19, with an empty HOME, on this machine. The bounds are the design's.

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

The behaviours of ngspice 45 and of the kit's PSP models in the following list were measured on
this machine and shaped the method. Tests in tests/ cover each of them except the drain-source
gmin and the length of the cut transient op.

- KLU and Sparse 1.3 each fail a few points that the other solves directly at the design's
  tolerances. KLU is tried first. In the mos_tt grid of the run of section 2 (2,376 points of
  both cells), 2,370 points converged directly, 5 by gmin stepping and 1 by source stepping, and
  one point needed Sparse 1.3. Of the 2,034 batch references of that run, 2 needed abstol
  1e-15 A.
- At a few points no op meets abstol 1e-16 A with either solver, even from the converged
  solution at 1e-15 A. sg13g2_inv_8 in state 1 at -32.5 C, 0.80 V is one, and its record at
  1e-15 A agrees with the batch run within 1e-3 and passes every residual check at 10 fA.
- Gillespie source stepping ends by setting the diagonal gmin to the device gmin, 1e-15 S from
  every node to ground, for every later op of the circuit. After such an op the session runs one
  op with gmin stepping alone, which sets the diagonal gmin back to zero.
- PSP reports the currents of a device whose drain sits beyond its source (below it for NMOS,
  above it for PMOS) with drain and source swapped, and the currents of PMOS devices with the
  sign of the mirrored NMOS device. The record undoes both.
- The PSP devices carry gmin (1e-15 S) from drain to source, which is not in their reported
  currents. It stays below the 10 fA of the residual checks at every supply of the grid.
- ngspice's transient op is never a result. It is cut to 10 ps, so a failing op returns at once.
- ngspice announces the temperature of every op, and the simulator stops when it differs from
  the corner's.
