Design review
=============

The plan was read against the specification before any circuit was drawn and again during the first
design work, and the first loop that locked was read against both, in each case by working concrete
cases through it. Each finding below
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
     - The lock, spur, power and model benches choose their band by the same six-count search
       (``diglane/top.py``, ``diglane/measure_model.py``); the model bench keeps both bands where the
       target sits within two counts of a band's edge. The control logic's neighbour count
       (``rtl/diglane_ctrl.sv``) is checked by the logic bench's fast_end case and the band of its 27 ratio
       cases (``logic_bench``), and the logic fault reverses it. The model bench's band choice is
       the RTL's at every ratio and corner (``lock_time``, ``bandwidth_min``).
   * - 3
     - Budgets summed exactly to their limits (overlap 24.8%, spacing 4 ps, pump 2.9 to 3.05%).
     - high
     - Every budget sits at about 80% of its limit.
     - osc and pump rows, whose margins the README's table shows; the phases bench
       (``phase_spacing``, 1.9 to 2.3 ps against 4 ps over the corners).
   * - 4
     - Overlap ignored the bank capacitor spread: ideal bank capacitors scaled by cfac while the
       ring's own capacitance did not, and overlap fell to 10 to 14% at ss.
     - high
     - The bank is built of FinFET gate capacitors, whose ratio tracks the ring's capacitance.
     - osc bench at every corner (``band_overlap``), and ``make crossings``, which runs it at each process
       corner with the opposite passives (README).
   * - 5
     - A separate replica branch needs about 7,000 fin-units a source for 3% at 3 sigma.
     - high
     - Steered sources and a dummy node: the amplifier balances the very sources that drive vctrl.
     - pump bench, 30 seeds, amplifier loop closed and opened, icp codes 6, 15 and 31.
   * - 6
     - The ring powers up latched in common mode from every node at 0 V and never starts.
     - high
     - ``ring_stage`` holds stage 1 differential while en is low.
     - osc bench, every band from the en edge with every node at 0 V, at every corner; the cycles
       bench's ring starts in the whole loop at every corner. ``make crossings`` runs it at ss and −20 °C and at ff,
       105 °C and 0.665 V (README).
   * - 7
     - Lock by counts reads 255 to 257 for any error under 3,906 ppm, so a slipping loop keeps lock.
     - high
     - ``lock_det`` flags each reference cycle, and lock needs phase_ok in every cycle of two windows.
     - lockdet bench at every corner (``lockdet_flags``), and the lock bench's ``phase_ok_misses``.
       The logic bench's railed, drift and glitch cases (``logic_bench``); the model bench's
       ``lock_flag_frequency`` at every corner.
   * - 8
     - The whole transistor lock run needs about 400 ns, over 30 minutes a corner.
     - high
     - The whole loop runs at tt alone; settle and cycles runs stand in at every corner.
     - lock bench at tt (``lock_typical``, ``lock_typical_frequency``); cycles bench at every corner
       (``lock_cycles_count``, ``lock_cycles_correction``); settle bench at every corner
       (``lock_corners``, ``lock_corners_frequency``, ``model_agreement``), 400 ns from a 100 ps step.
   * - 9
     - The bandwidth was undefined, and trim spread put the crossover near 3 MHz at ff.
     - medium
     - The bandwidth is the open-loop crossover, nominal 4.7 MHz, with 512-cycle trim counts.
     - model bench at every corner (``bandwidth_min``, ``bandwidth_max``: 3.8 to 5.0 MHz over every
       case).
   * - 10
     - A divider that drops pulses near 11 GHz during the search reads as too slow and drives the
       search the wrong way.
     - medium
     - The divider must count correctly up to 1.1 times the fastest band at ff.
     - mmd bench at every corner (``mmd_count``), driven at 1.1 times its own measurement of the
       fastest band. The control logic's fdiv counter is driven at 1.31 GHz in its smoke testbench
       (``tests/test_reset_bench.py``); the logic bench's fdiv stays under 0.46 GHz.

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
   * - A
     - The trim cancels the average ring gain between 0.36 and 0.64 of vdd, but the loop runs on
       the local gain where it locks. With Kvco/f rising from 40 to 90 %/V, a reported 6.0 MHz
       crossover is really 7.3 MHz.
     - high
     - The first loop showed the case at tt, in the other direction (the gain fell at the top of the
       range). The trim now measures Icp·R·Kvco itself, counting the ring with C1's node forced and
       the pump's current through R, so the local gain near the locking vctrl is what it reads
       (finding 27). vco_vi keeps the local Kvco/f within a factor of 1.5 in the locking band, and the
       osc bench steps that band by 50 mV.
     - osc bench (``kvco_spread``, every corner), trim bench (``trim_drop``) and
       ``tests/test_trim.py``; the lock, spur and power benches take icp from the new trim. The model
       bench takes the local slope at the vctrl where each kept band locks, for every ratio
       (``bandwidth_min``, ``bandwidth_max``, ``phase_margin``).
   * - B
     - The cell table flagged bad cycles while the logic needs phase_ok to hold in good ones, and no
       transistor run read phase_ok or its threshold.
     - high
     - phase_ok is high when up and dn differ by less than 40 ps. Its threshold is measured at every
       corner in both directions.
     - lockdet bench (``lockdet_flags``, ``threshold_lead_ps``, ``threshold_lag_ps``) and the lock
       bench's ``phase_ok_misses``. The model holds the measured thresholds per corner
       (``diglane/measure_model.py``), and the model bench's lock from reset through the RTL flags
       phase_ok by them (``lock_time``, ``lock_flag_frequency``).
   * - C
     - No bench started the constant-gm bias and the pump from zero current, so a start-up device too
       weak at one corner would pass every row and leave the loop with no pump current.
     - high
     - The startup bench starts bias_cgm and the pump from the en edge with every node at 0 V.
     - startup bench at every corner (``pump_startup``, settled within the 256-cycle bias wait). The
       model's analog side starts the ring and pump 300 ns after en, later than the measured 36 to 45 ns,
       and well inside the bias wait.

Review of the first loop
------------------------

The first loop that locked at tt was read netlist by netlist, with short runs of single blocks where a
claim needed one. The numbers follow the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - No FinFET had junction areas, so every drain lacked its junction capacitance. A ring of the kit's
       extracted inverter ran at 0.62 of the project's convention.
     - high
     - The netlist build gives every FinFET asej, adej, psej and pdej from its fin count, in the leaf
       cells, the SPICE levels and the benches' own drivers.
     - ``tests/test_finfet.py`` (every FinFET of every built netlist); every bench.
   * - 12
     - The bank's 10 MΩ holds lost to the off switches' leakage at ss, and with junction areas band 0
       at ss and 0.5 V ran at 2.3 GHz.
     - high
     - Kit capacitors behind rvt switches, whose leakage a 2 MΩ hold beats (finding 26).
     - osc bench at every corner (``range_high``, ``off_plate_min_v``).
   * - 13
     - Icp spread 21% (σ) over 30 seeds at icp 15, from the bias's own mirrors, which the trim of the
       ring could not see.
     - high
     - The bias diode is the sinks' own reference, with thousands of fins a mirror device, and the trim
       measures Icp·R·Kvco (finding 27).
     - pump bench (``icp_spread``, every corner: 2.9, 2.2 and 3.4%); the model bench carries Icp at ±3σ
       of the 5% budget through the trim (``bandwidth_min``, ``bandwidth_max``, ``phase_margin``).
   * - 14
     - The ring drew 0.13 mW at 5.0 GHz, a twenty-third of its budget, which puts the ring's own jitter
       near 3.3 ps rms.
     - high
     - lvt stages of 160 fins at about 1.6 mW.
     - power bench (``ring_power``); the model bench's jitter estimate (``jitter``, 1.7 to 2.7 ps over
       the corners, after the V-I converter's references were made quieter).
   * - 15
     - vco_vi ran the ring from a triode switch, so the frequency followed vdd, and its mirror left
       saturation at the top, where Kvco/f fell to 27 %/V.
     - medium
     - Saturated sources only, each with 0.2 V or more across it at 0.665 V, and a fixed share from a
       saturated source. The controlled share stays under half (doc/failures.rst).
     - osc bench (``kvco_spread``, ``vi_headroom_min_v``, ``vi_saturation_margin_min_v``).
   * - 16
     - Only phase 0's tap drove the divider's input gate.
     - medium
     - A copy of that gate on the other seven taps, and on tap 0 in the ring runs.
     - ``spice/spine.sp``; the phases bench (``phase_spacing``, every corner).
   * - 17
     - The divider held 267 of the loop's 751 FinFETs, and its retiming flop sampled on the edge that
       made its input.
     - medium
     - A 108-FinFET divider whose fdiv is cell 0's own output, with no retiming flop.
     - mmd bench at every corner (``mmd_count``), two periods after the first count, and the cycles
       bench's ring counts between fdiv edges in the whole loop (``lock_cycles_count``).
   * - 18
     - The pump's mismatch at ss sat within the 30-seed scatter of its limit (2.93% against 3%).
     - medium
     - A merged complementary amplifier (offset σ about 1.5 mV) and a cascoded up source.
     - pump bench (``pump_mismatch_budget`` at 2.4%, every corner), and a 300-seed run at the worst
       point (``make pump300``).
   * - 19
     - The sign-off took 103 minutes on two cores with half its benches missing.
     - high
     - A CPU share for every bench, a leaner loop, shorter ring runs.
     - The CPU table and two-core time in the README.
   * - 20
     - A net 0.16 µA into the filter at ss would be held with about 40 ps of static phase error.
     - high
     - The force ladder rests at vss while force is low, and its taps switch through rvt and stacked
       devices (6 pA left).
     - spur bench (``static_phase_error``, every corner: 0.32, 0.74 and 1.42 ps, with the PFD's dn
       reset delayed to cancel the pump's surplus of up charge, and both detector inputs gate-driven).
   * - 21
     - Mismatch was drawn once for each subcircuit line, so the instances of one cell shared offsets.
     - high
     - A draw for every instance, in the leaf cells and the levels above, keyed by the seed and the
       device's instance path; the pump's held copies take the balanced pump's own copy.
     - ``tests/test_mismatch.py`` (two instances of one cell differ, in a leaf cell and in a level above;
       σ over 2000 instances) and ``tests/test_pump_bench.py`` (the copies carry the pump's offsets); the
       phases bench (``phase_spacing``, every corner, 1.9 to 2.3 ps).
   * - 22
     - The pump amplifier's stability was shown at icp 15 only.
     - medium
     - A trap run of a small vctrl step at icp 6 and 31, vctrl 0.2 and 0.5 V.
     - pump bench (``amp_settle``, ``amp_ringing``, every corner).
   * - 23
     - Benches checked only the last analysis's stop time, and their selections had no tests.
     - medium
     - Each transient checked against its own stop time; tests on canned logs and on every selection.
     - ``tests/test_ngspice.py``, ``tests/test_measure.py``, ``tests/test_osc_bench.py``,
       ``tests/test_div_benches.py``.
   * - 24
     - The divider ran only at its fastest input, with a generic load.
     - medium
     - Ratios 8 and 16 at band 31 and at 5.0 GHz too, with the PFD as fdiv's load.
     - mmd bench at every corner (``mmd_count``).
   * - 25
     - The lock figures came from a 4 ps maximum step with no check at a finer one.
     - low
     - One recorded run at 2 ps.
     - ``make lock-fine``, with its result in the README.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A bank unit driven to vdd when off keeps a quarter to a third of its capacitance, so gate-capacitor
       units cannot reach the bank's ratio.
     - high
     - Kit capacitors behind series switches, held high through a resistor that beats the leakage.
     - osc bench (bank ratio 3.3 to 5.5 over the corners, ``range_low``, ``range_high``).
   * - 27
     - The bandwidth after trim did not close once Icp's drift and the ring's curvature were counted.
     - high
     - The trim counts the ring at the idle vctrl and at Icp·R above it, with C1's node forced, and sets
       icp for the ratio from the difference.
     - trim bench (``trim_drop``), ``tests/test_trim.py``; the model bench (``bandwidth_min``,
       ``bandwidth_max``, ``phase_margin``, every corner, over every ratio, kept band, Icp at ±3σ and
       trim rounding); the logic bench's ratio cases check the RTL's code against the trim's rule at
       every ratio and corner (``logic_bench``).
   * - 28
     - The CPU table gave the whole-loop run 40 minutes where its device count needed about 70.
     - high
     - 537 FinFETs in the whole loop against 751.
     - lock bench CPU in the README.
   * - 29
     - A static phase error row at 10 ps would use the lock rows' whole limit.
     - medium
     - The row is 5 ps, at the lowest icp the trim sets.
     - spur bench (``static_phase_error``, the worse of N = 16 and N = 8 at the icp the trim sets).
   * - 30
     - Stacked mirrors in the pump's output sink have no headroom.
     - medium
     - Stacks only where headroom allows; the output sink and source stay near weak inversion, with an
       slvt cascode on the up source.
     - pump bench (``pump_mismatch``, every corner).

Review of the calibration on transistors
----------------------------------------

Once the model, the corner runs and the control logic had landed, the leaf netlists, the levels above, the
benches, the model's analog side and the RTL were read together, with two runs at tt on the circuit of
a02f5f2. Both findings lie between the logic and the circuit. The top fed cp_en to the pump's en, so cp_en
meant both "pump on" and "loop closed", and no bench or model state stood the pump where the RTL put it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The trim's high count runs with the pump's up sources off: the trim bench with only the pump's en
       held low, as the RTL drove it, gave vctrl − V(C1) of 0.37 and 0.38 mV against Icp·R of 40.4 and
       145 mV (99.1% and 99.7% short), so KCOUNT reads near 0 and every calibration ends in cal_fail.
     - high
     - The pump's sources and amplifier take the top's en. cp_en only closes the loop.
     - trim bench at the RTL's trim states (``trim_drop``, every corner); the model's trim levels from the
       same states; the analog side's rise only with the sources on (``tests/test_analog.py``); the
       logic bench's pump_dead case, which must end in cal_fail with lock low (``logic_bench``).
   * - 32
     - During the forced counts the running PFD drives the sinks and phase-locks the forced ring: with
       a feedback 5% fast at the forced 0.350 V, vctrl fell to 0.297 V over the last 64 cycles of a 400 ns
       run and the feedback ran at the reference frequency, so a count reads the target.
     - high
     - The PFD holds both flops in reset while cp_en is low, so both currents stay on the dummy node.
     - calibration-state bench (``forced_hold``, every forced state at the RTL's levels, feedback 5% fast
       and 5% slow, every corner); the analog side gives no PFD pulse while cp_en is low
       (``tests/test_analog.py``). lock_det runs beside the PFD in that bench's clocked runs since
       finding 37.

Review after the calibration, the crossings and the doubled wires
-----------------------------------------------------------------

Once the doubled-wire run, the flow and the datasheet had landed, the changed cells, benches, model, RTL and
constraints were read together, with short decks at the corners: the PFD's release from en, the step from the
trim's high count to loop closure, the force path from several starting levels, and the RTL's levels in
Icarus. The findings lie where a bench or the model took something as given that the chip does not promise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The model, lock and settle benches took the PFD's reset pulse, the static phase error and lock_det's
       thresholds from figures held per corner name, and settle took Icp at code 15 the same way. With
       doubled wires the model at ss got 0.30 ps of static error and 38.7/41.2 ps thresholds while the
       doubled run's own benches measured 2.72 ps and 43.8/51.2 ps, so lock_time did not move and
       model_agreement at ss rose from 3.53 to 6.59%.
     - high
     - Each bench that feeds the sampled model measures the reset pulse, the pump's turn-on and the static
       error in an aligned-edge PFD and pump run at its own code and vctrl, bisects lock_det's thresholds on
       the shared lockdet deck, and takes Icp from its own pump current run, all at its own corner and wire
       load. No figure is held per corner.
     - model, lock and settle benches (``lock_time``, ``model_agreement_typical``, ``model_agreement``), the
       aligned-edge and threshold measures' tests (``tests/test_loop_inputs.py``), and the doubled-wire
       run, whose model rows now move with its own figures (``doc/doubled.rst``).
   * - 34
     - From 0 V at ss, −20 °C, 0.665 V and R and C +20%, C1's node reached 0.205 V of its 0.3325 V at the
       first search count, 256 ns after force rises, and 0.304 V at 0.4 µs (8.7% against the row's 1%). The
       mid tap's rvt PMOS has about 0.33 V of gate drive there.
     - medium
     - Each tap has an NMOS and a PMOS side, so the path conducts from 0 V and from vdd. The force bench
       starts every fsel from 0 V, 0.2 V, 0.5 V and vdd and reads at the first count's start as the RTL
       times it (``rtl.force_to_count``), over that count, and at 0.4 µs.
     - force bench (``force_level``, ``force_count``, each at every corner, and ``force_level_ss_cold``,
       ``force_count_ss_cold`` at ss and −20 °C); ``doc/failures.rst``, "Force from a cold start".
   * - 35
     - forced_hold's description said 400 ns and a feedback that follows vctrl, while the bench runs 300 ns
       with fixed-rate clocks.
     - low
     - The row's text says what the bench runs.
     - ``signoff/diglane.toml``, row forced_hold.
   * - 36
     - lock_det's output flop is clocked by the inverted reference, so phase_ok changes just after the
       falling reference edge, about 1.6 ns after the rising one; the SDC gave it 160 to 960 ps from the
       rising edge, about 0.7 ns optimistic.
     - low
     - phase_ok's input delay counts from the falling reference edge, 0 to 100 ps, from the lockdet runs at
       tt, ss and ff (13.5 to 45.8 ps; 18.5 to 65.0 ps with doubled wires).
     - flow bench (``flow_setup``, ``flow_hold``); the routed slack on phase_ok is 514 ps at the slow
       corner.
   * - 37
     - The state-level reader knew no cal_fail or manual state, and no bench ran cal_fail, a restart from a
       railed vctrl or a reset in the middle of a calibration. In cal_fail force and cp_en are low, so
       vctrl floats.
     - low
     - levels_tb runs reset to lock, a loss of lock and the restart, a reset in the band search, cal_fail and
       its restart, and manual, and the reader checks each case's path and each state's levels at every
       entry. The calibration-state bench enters the force state from cal_fail with vctrl at 0 V and at vdd,
       and runs lock_det beside the PFD in every clocked run.
     - ``tests/test_rtl_levels.py``; calibration-state bench (``forced_hold``, every corner).
   * - 38
     - Trimmed at 105 °C and held to −20 °C, ss read 2.54 MHz: Icp at a code rose 1.9 times hot.
     - high
     - bias_cgm's slvt K side and rvt mirror.
     - model bench (``bandwidth_min_held`` and the bandwidth rows).
