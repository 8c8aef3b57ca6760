Design review
=============

The plan was read against the specification twice, once before any circuit was drawn and once
during the first design work, in each case by working concrete cases through it. Each finding below
has a failing case, a fix and the test or run that covers it. Where that test is not built yet, the table names it and its row in
``signoff/pending``. No limit was eased for any finding.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Amplifier inputs swapped: a dummy node 10 mV low raises vgp, cuts the up current and latches
       the pump with the up source off (about 100% mismatch).
     - high
     - ``cp_amp`` takes the dummy node on inp and vctrl on inn, so its output rises with the node.
     - pump bench (``pump_mismatch``, ``dummy_offset_mv``) and the fault
       ``tests/faults/cp_amp_swapped_inputs.patch``, which must fail ``spec:pump_mismatch``.
   * - 2
     - One-sided band search: five binary steps keep a band up to a whole step from mid, so lock can
       need vctrl near 0.13 V at the fast end.
     - high
     - A sixth count of the neighbouring band keeps the band whose count is nearer the target.
     - The lock, spur and power benches choose their band by the same six-count search
       (``diglane/top.py``). The logic bench case and the model's lock rows are not built
       (pending ``logic-bench``, ``model``).
   * - 3
     - Budgets summed exactly to their limits (overlap 24.8%, spacing 4 ps, pump 2.9 to 3.05%).
     - high
     - Every budget sits at about 80% of its limit.
     - osc and pump rows, whose margins the README's table shows. The phases bench is not built
       (pending ``phases``).
   * - 4
     - Overlap ignored the bank capacitor spread: ideal bank capacitors scaled by cfac while the
       ring's own capacitance did not, and overlap fell to 10 to 14% at ss.
     - high
     - The bank is built of FinFET gate capacitors, whose ratio tracks the ring's capacitance.
     - osc bench at every corner (``band_overlap``). The crossing runs with opposite passives are not
       run yet (pending ``crossings``).
   * - 5
     - A separate replica branch needs about 7,000 fin-units a source for 3% at 3 sigma.
     - high
     - Steered sources and a dummy node: the amplifier balances the very sources that drive vctrl.
     - pump bench, 30 seeds, amplifier loop closed and opened, icp codes 6, 15 and 31.
   * - 6
     - The ring powers up latched in common mode from every node at 0 V and never starts.
     - high
     - ``ring_stage`` holds stage 1 differential while en is low.
     - osc bench, every band from the en edge with every node at 0 V, at every corner. The cycles
       bench and crossing runs are not built (pending ``cycles``, ``crossings``).
   * - 7
     - Lock by counts reads 255 to 257 for any error under 3,906 ppm, so a slipping loop keeps lock.
     - high
     - ``lock_det`` flags each reference cycle, and lock needs phase_ok in every cycle of two windows.
     - lockdet bench at every corner (``lockdet_flags``), and the lock bench's ``phase_ok_misses``.
       The logic cases and the model's frequency row are not built (pending ``logic-bench``,
       ``model``).
   * - 8
     - The whole transistor lock run needs about 400 ns, over 30 minutes a corner.
     - high
     - The whole loop runs at tt alone; settle and cycles runs stand in at every corner.
     - lock bench at tt (``lock_typical``, ``lock_typical_frequency``). Settle and cycles are not
       built (pending ``settle``, ``cycles``).
   * - 9
     - The bandwidth was undefined, and trim spread put the crossover near 3 MHz at ff.
     - medium
     - The bandwidth is the open-loop crossover, nominal 4.7 MHz, with 512-cycle trim counts.
     - The model's bandwidth rows are not built (pending ``model``).
   * - 10
     - A divider that drops pulses near 11 GHz during the search reads as too slow and drives the
       search the wrong way.
     - medium
     - The divider must count correctly up to 1.1 times the fastest band at ff.
     - mmd bench at every corner (``mmd_count``), driven at 1.1 times its own measurement of the
       fastest band.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The trim cancels the average ring gain between 0.36 and 0.64 of vdd, but the loop runs on
       the local gain where it locks. With Kvco/f rising from 40 to 90 %/V, a reported 6.0 MHz
       crossover is really 7.3 MHz.
     - high
     - The case held in the other direction at tt: the gain falls at the top of the range, the ring
       locks 5.0 GHz at 0.41 V with 0.75 times the plan's trim slope, and the loop at icp 15
       missed the frequency row. The trim now takes its slope over the half of the force ladder
       on the locking side, which sets icp 19 at tt where the plan's rule gives 16 (lock bench
       ring runs, schematic, CI run of af8909a). The model
       must take the local slope from its own 50 mV sweep at the worst vctrl where each band can
       lock, and the budget must carry the curvature that is left. The osc bench steps 0.2, 0.35
       and 0.5 V only, to stay within the CI time.
     - Lock, spur and power benches (``icp`` from the trim); ``tests/test_trim.py``. The model's
       sweep and its use of the local slope are not built (pending ``model``), nor is the trim in
       the logic (pending ``logic``).
   * - 12
     - The cell table flagged bad cycles while the logic needs phase_ok to hold in good ones, and no
       transistor run read phase_ok or its threshold.
     - high
     - phase_ok is high when up and dn differ by less than 40 ps. Its threshold is measured at every
       corner in both directions.
     - lockdet bench (``lockdet_flags``, ``threshold_lead_ps``, ``threshold_lag_ps``) and the lock
       bench's ``phase_ok_misses``. The model's use of the measured threshold is pending
       (``model``).
   * - 13
     - No bench started the constant-gm bias and the pump from zero current, so a start-up device too
       weak at one corner would pass every row and leave the loop with no pump current.
     - high
     - The startup bench starts bias_cgm and the pump from the en edge with every node at 0 V.
     - startup bench at every corner (``pump_startup``, settled within the 256-cycle bias wait).
