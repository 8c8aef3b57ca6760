Design failures
===============

Each note gives what failed, its cause and its fix. Where the cause was not traced, the note says so.

Netlists
--------

No junction capacitance
~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first loop's figures came from netlists with no junction capacitance. The ASAP7 cards set no junction coefficients, so an instance without asej, adej, psej and pdej has none, and the netlist build wrote only l, nfin and m.
- **Cause:** the build did not give the areas, and no bench looked for them.
- **Fix:** the build gives every FinFET, in the leaf cells, the SPICE levels and the benches' own drivers, asej = adej = nfin × 8.1e-16 m² and psej = pdej = nfin × 2.7e-8 m (diglane/finfet.py, tested on every built netlist). m multiplies an OSDI instance whole, areas included, so the areas follow nfin alone: nfin 12 and nfin 4 with m 3 gave the same 0.286 fF at 0.35 V in an AC run.
- **What moved** (every bench at tt on the first-cut cells with areas, one run each, against the CI run of da6ba26): band 0 at 0.5 V fell from 8.77 to 4.15 GHz while band 31 at 0.2 V moved from 1.59 to 1.57 GHz, so the bank's ratio fell from 5.5 to 2.6 and no band reached 5.0 GHz. The lock, spur and power benches stopped at their band prediction. The pump (1.316% against 1.32%), startup (42.8 against 42.6 ns), force (0.347 against 0.35%), lanes (1.077 against 1.05 fF), lockdet (thresholds 41.2 and 43.8 against 38.7 and 43.8 ps) and mmd (no miscount, at the slower ring's 4.46 GHz) benches moved little. The oscillator, bank and divider were redrawn for the second cut (below).

Mismatch shared by every instance of a cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the four ring stages, eight banks and eight spine buffers carried identical offsets, and the devices of the SPICE levels had none, so a phases bench would have read almost no spacing error.
- **Cause:** the draw gave each line of the leaf netlist one offset, and every instance of a subcircuit shares its lines. ngspice's own agauss in an instance parameter does draw per expanded instance, but the header's seed fixes it, and a later seed option in the deck did not change the draws.
- **Fix:** every instance gets its own copy of its subcircuit, and each FinFET draws in Python from the seed and its instance path (diglane/mismatch.py). The pump's held copies of cp_core take the balanced pump's copy by its path. The pump bench's figures moved within their 30-seed scatter (open loop 25.7 to 32.1% at tt; a 60-seed run there gave 31.1%).

Oscillator and spine
--------------------

Band 0 slowed by the bank switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with 8-fin gate units and 6-fin switches, band 0 at tt and 0.5 V ran at 8.3 GHz, against 9.9 GHz with 4-fin units and 4-fin switches, which leaves little room for 5.4 GHz at ss.
- **Cause:** with a switch off, its drain and the unit's source and drain stay in series with the gate capacitance, so the off-state bank still loads the node. That load grows with the switch width.
- **Fix:** 4-fin lvt switches under 10-fin slvt units. Band 0 at 0.5 V then ran at 8.7 GHz at tt and 6.4 GHz at ss, with 10-fin units (below).

Bank ratio too small
~~~~~~~~~~~~~~~~~~~~

- **Failed:** 8-fin units gave a bank ratio of 3.7 at one vctrl, so band 31 at ff would have stayed above 2.3 GHz.
- **Cause:** the units were sized from 0.058 fF per fin against an estimate of the node capacitance, which the tap, the latch and the off-state bank made larger.
- **Fix:** 10-fin units. The step from band 0 to band 1 at 0.35 V is then 9.7% at tt, and band 31 at ff and 0.2 V runs at 1.89 GHz.

Too few edges in the slowest band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** band 31 at tt gave only two rising edges in a 1.6 ns window, and the frequency measurement raised.
- **Cause:** the slowest band at ss runs near 1.3 GHz, so a window sized for three rising edges at every corner made the run too long.
- **Fix:** the frequency is taken from both zero crossings of p0 minus p4 over whole periods (diglane/measure_osc.py), and the window grows with the band code, to 1.9 ns at band 31.

Timestep too small at ff, and step error at 4 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** at a maximum step of 4 ps or 5 ps, ngspice stopped with "timestep too small" on the enable driver's inner node at ff and −20 °C, both with the default reltol and with 3e-3, and with 2-fin or 4-fin drivers. Where 4 ps did run, at tt, band 0 came out 4% faster than at 2.5 ps.
- **Cause:** the step failure was not traced further. The frequency error is the trapezoidal step on a 110 ps period.
- **Fix:** 2.5 ps maximum step with reltol 3e-3. Band 0 at tt then differs from a 1 ps run by 0.3%. In band 16 a run at 4 ps with reltol 3e-3 matched the default reltol at 2.5 ps to 0.4%.

Gain compression at the top of the vctrl range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the local Kvco/f falls from about 80 %/V near 0.25 V to about 30 %/V at 0.5 V in every band.
- **Cause:** at the top of the range the ring supply nears vdd, and the mirror output device leaves saturation.
- **Fix:** none yet. A wider mirror output (24 and 32 fins against 16) raised the gain near 0.2 V to 100 to 130 %/V and left the top of the range at 27 to 33 %/V, so 16 fins was kept.

Stop time not confirmed
~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** a clean run was rejected as short of its stop time.
- **Cause:** the deck echoes its end time with four significant digits, and the stop time had more.
- **Fix:** every dwell and the stop time are rounded to 10 ps.

Phase spacing over its limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** spacing_error_3sigma_ps was 4.80 ps at tt, 5.58 at ss and 4.25 at ff, against 4 ps (phases bench, 30 seeds, schematic).
- **Cause:** the spine's tap inverter (spine_buf N1, 4-fin slvt, and N2, 4-fin rvt, σ 10 mV each) squares up the ring node's edge of about 0.46 V and turns its threshold offset into delay. With mismatch on those two devices alone the figure is 4.33 ps at tt; the ring, V-I and banks alone give 0.89 ps.
- **Fix:** the tap at 16 fins a side, which halves its σ: 2.42 ps at tt and 3.16 ps at ss. The tap's output edge stays slow, so the next stage's offset showed as well (4.33 ps at ss with that stage cut to 3 fins); the stages after the tap are now 16, 24 and 36 fins of lvt. The figures are 2.10, 2.28 and 1.86 ps at tt, ss and ff (phases bench, 30 seeds, schematic, the spine as merged at 2dba524). At ss the tap alone gives 2.00 ps of it and the stages after it 0.86 ps (a one-off split by device group). The larger tap slowed band 0 at ss and 0.5 V from 5.69 to 5.58 GHz, against the 5.4 GHz budget, and raised the top's power at tt from 2.52 to 2.71 mW.

Phases bench timed out in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** in the two-core CI run of the tree committed as af32280 the phases bench gave no figure at any corner: it had not finished within its 30-minute time-out.
- **Cause:** it runs at the lowest priority on the core that the other benches share beside the whole-loop run, so its wall time is set by theirs, not by its own 2.2 to 2.7 CPU minutes.
- **Fix:** its time-out is 90 minutes, as for the other benches of that core.

Spacing scatter at a 5 ps step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** at a 5 ps maximum step the per-period spacing errors of one seed scattered by 0.2 ps, and its period came out 0.3% long.
- **Cause:** 40 trapezoidal steps a period.
- **Fix:** the ring runs' 2.5 ps, 80 steps a period, where the scatter is 0.02 ps, so two settled periods a run are enough.

The notes above are of the first cut. The second cut (lvt stages at about 1.6 mW, kit capacitors behind rvt
switches, a saturated V-I with a fixed share, a tap that switches at half the ring's swing) met the following.

Stacked ring devices too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the main inverters as two stacked lvt devices, band 0 at ss ran 4.6 GHz at a 0.45 V ring supply.
- **Cause:** the ring supply must stay 0.2 V under vdd at ss for the V-I's sources, and a stack at 0.45 V gives half the drive.
- **Fix:** single lvt devices of 160 fins. The speed left over goes into a fixed base capacitor on each node.

Off-PMOS hold slowed band 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** an off slvt PMOS on each bottom plate held the plates at vdd, and band 0 at ss ran 3.8% slower than with the plates floating.
- **Cause:** the plate follows the node and rises about 0.2 V above vdd, where the PMOS conducts in reverse and clamps it.
- **Fix:** 2 MΩ·rfac holds with rvt switches, which leak eight times less than the first cut's lvt. The lowest of the 40 plates sits at 0.639 V at ss with en low, and band 0 with the plates held runs within 0.2% of the floating case.

Kit-capacitor base widened the corner spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with a 30 fF kit capacitor as each node's base, band 31 at ff and 0.2 V ran 2.32 GHz and band 0 at ff and 0.5 V 11.7 GHz.
- **Cause:** the base follows cfac against the corners, while the sources' current spreads 2.1 times from ss to ff at 0.5 V.
- **Fix:** a 630-fin slvt PMOS gate capacitor to vdd as the base, which inverts further at ff (2.13 and 8.67 GHz).

Fixed share out of saturation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the fixed share's reference (2-fin rvt, gate at vdd) had a vdssat of 0.30 to 0.38 V with 0.35 V across it, and the fixed source 0.229 V of vdssat with 0.228 V across it at ss.
- **Fix:** a 3-fin sram reference and a 16-fin diode at lower current density. The fixed source keeps 39 mV over its vdssat at ss.

Controlled share below half
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the controlled source gives 16 to 20% of the ring current at the locking vctrl, where the plan has most of it.
- **Cause:** the NMOS input starts to conduct near 0.15 V, so a larger controlled share bends the curve at the bottom of the range. Three attempts at a larger share gave a kvco_spread of 1.58 to 1.72 against the row's 1.5.
- **Fix:** none. The fixed share carries most of the current, kvco_spread is 1.32 to 1.40, and Kvco/f at the locking point is 81 to 90 %/V against the plan's 65 %/V, which the gain trim takes up with a lower icp.

Timestep too small on the enable input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** ring runs stopped with "timestep too small" on the enable driver's inner node, and after that node was removed on en itself, at ff in band 31 above a 5 ps maximum step.
- **Cause:** not traced further. en carries 30 to 500 µV of ripple from the ring supply.
- **Fix:** xmu = 0.45, one enable driver and at most 5 ps. With the full spine on every tap the same run still stopped at 5 ps, so every ring run now loads each node with its tap inverter alone, as the osc bench does (moves the frequency by 0.02% or less).

Ratioed tap stopped the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the tap at 6 fins slvt against 2 fins rvt, an operating point of the vco and spine converged only by source stepping, and the whole top's not at all.
- **Cause:** gmin stepping through the 3:1 inverter. A 1:1 tap of either flavour converged.
- **Fix:** 4 fins slvt against 4 fins rvt, which switches at 0.27 V, near half the ring's swing (phase duty 43% against 30%).

Two levels overstate the overlap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with every band run at 0.2 and 0.5 V only, band_overlap_pct draws a chord between the two levels, which read up to 5 points high at ff.
- **Fix:** the bench gives it each band's curve at the 50 mV levels shaped after the locking band's own sweep. Against every band run in 50 mV steps (one-off runs) the shaped figure is within 0.4 points at ss and ff. The chord figure is printed beside it.

Pump, bias and filter
---------------------

Pump current 27% above its code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bias cell gave 6.3 µA in place of 5 µA at tt, so icp 15 drew 19 µA. The constant-gm
loop sits in weak inversion, where the current is n·Vt·ln K / R, and n was larger than the hand
estimate. The resistor was scaled to the measured current. The bias now runs at 10 µA into a
20-fin diode, with 16-fin and 128-fin cores, because the first 4-fin cores moved Icp by about 25%
from seed to seed.

Balancing loop measured by .op was slow and could not see a latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump bench balanced the loop by .op and took the held currents by two more .op runs
at each point. Each .op took 0.6 s, and a DC solution also finds the unstable balance point of a
loop whose amplifier inputs are swapped, so the fault would have passed. The bench now balances in
a transient that walks vctrl through the points, and reads the held up current from a copy of
cp_core whose vgp follows the pump's through an ideal buffer. The copy carries the same device
offsets because the mismatch is drawn once for each subcircuit line. The down current and the
open-loop up current do not depend on the loop and come from a DC sweep.

Balancing transient started from an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the amplifier's inputs swapped (the planted fault), the balancing run at ff stopped
  before its first step: gmin and source stepping found no operating point, so the fault gave an error
  in place of a mismatch figure.
- **Cause:** the transient still began with an operating point of the enabled pump, and a loop with
  positive feedback has none that the solver reaches at this corner.
- **Fix:** each code's balancing run starts with en high and every node at 0 V. Runs of the pump's
  decks on the schematic netlists set the details. An en edge inside the run, at 20 ps and then at 200 ps, stopped gear on the enable inverter
  of bias_cgm at tt and at ff, so en is high from the start. 150 ns after the start the dummy node was
  still 3.7 mV short of its balance (a time constant of about 60 ns), which left the up current 2% high
  at icp 6, so the first point is read 600 ns after the start. Seed 1 at tt then matched the run from
  an operating point to 1e-5 at every point, and the fault at ff gave an up current of about 1 nA.
  The pulsed check then stopped in the same way, in its .op at vctrl 0.2 V, and the switch run after
  it. A 1 TΩ shunt on every node, as the held-current run already had, let the pulsed .op converge but
  not the switch run's. Both now fall back on an operating point from a 2 µs transient in 1 ns steps
  (ngspice's optran) when Newton, gmin and source stepping fail; its default 100 ns steps stopped too.

Trap ringing in the held currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 10 ns steps the trap rule left the stiff nodes of the balancing transient ringing from step
to step, and the up current at icp 31 scattered by 0.8% on the mismatch-free pump. The balancing
transient now uses Gear integration, which damps those modes. Only settled values are read from
it, so the rule's phase error does not matter there. The pulsed run keeps trap.

Start-up pull-up stopped the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A four-high PMOS stack as the weak pull-up of the start-up detector stopped every transient
through the en edge with "timestep too small", with or without uic. The same circuit ran with a
2 ps maximum step, which is far too slow for a 2 µs start-up run. The stack was replaced by a
300 kΩ resistor. The start-up and force runs still needed reltol=1e-5 to pass the en and force
edges at a 2 ns maximum step.

At reltol=1e-4 the start-up run passed the en edge but Icp then crept by 1.4% over 2 µs, while the
bias voltage moved by 0.02 mV and a fresh operating point gave the value that the run was creeping
towards. At reltol=1e-5 the creep is gone and Icp settles to the operating-point value within
60 ns at tt. We take the creep for an integration error and keep reltol=1e-5 in that run.

A disabled pump has no operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With en low, the bias, the amplifier and cp_core together give no .op (gmin and source stepping
both fail), although each cell alone does. The start-up bench therefore starts from uic, as it must
anyway, and never needs the disabled operating point.

Force ladder tap error
~~~~~~~~~~~~~~~~~~~~~~

The first ladder had 48-fin header and footer switches and put the 0.64 tap 0.9% low. The header
and footer are now 80 fins each and the end resistors are shortened by their on resistance, which
leaves 0.35% at tt.

Mismatch over its limit at ss and vctrl 0.5 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run at ss gave 4.5% at icp 31, all of it at vctrl 0.5 V, where the up source has 0.165 V
to work in and the amplifier offset reached 17 mV. The source ran at 2 fins per µA, close to its
knee there, so its output conductance multiplied the offset. The sources now run at 4 fins per µA,
and the amplifier's mirrors were doubled to cut its offset (30 seeds gave 5.3 mV sigma before).

DC sweep failed on a copy with vgp tied to vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held-current run of one seed at ff had no operating point. Its down-current copy of cp_core had
vgp tied to the vdd node, which shorts the drain and source of the en pull-up and leaves that
device's internal thermal node singular. The copy now takes vgp from a separate source at vdd.
Another seed at ff then failed in the same .op with a singular matrix between gate nodes of the two
copies, so both runs of the pump bench now carry rshunt=1e12, which adds under 1 pA to any node.

The notes below are of the second cut of the bias and pump.

Icp spread from the bias's own mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** σ(Icp) was 21% at icp 15 and tt over the pump bench's 30 seeds.
- **Cause:** weak-inversion mirrors of 16 to 32 fins in three stages, each offset multiplied by a gm/Id of about 28 V⁻¹. A stacked mirror near 10 V⁻¹ at a few µA holds too few fins to do better under a threshold-only mismatch model.
- **Fix:** the bias diode is the sinks' own reference (two mirror stages fewer), and the core runs at 80 µA with thousands of fins a device: 3.2, 2.4 and 3.8% at tt, ss and ff.

Bias start-up detector left half on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** 30 seeds gave σ(Icp) 8.6% where one-at-a-time offsets gave 3.7%.
- **Cause:** the diode moved to about 0.17 V, where the 4-fin detector pull-down left its node at 0.14 V, and the kick device leaked into the bias with a seed-dependent current.
- **Fix:** a 16-fin pull-down; the node sits at 12 mV.

Merged amplifier outputs out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with both input pairs' inn sides on the output, the offset was 219 mV at vctrl 0.2 V, and the NMOS inn device had 8 mV across it at 0.5 V.
- **Cause:** the pairs' sources follow the input within tens of mV in deep weak inversion.
- **Fix:** the inn PMOS current is folded into the NMOS load diode, and the NMOS pair is rvt.

Systematic offset from the load mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** −4.5 mV of nominal offset, −21 mV at vctrl 0.5 V.
- **Cause:** the load diode sat at 0.61 V while the output sat at vgp, 0.46 V.
- **Fix:** the load diode runs at the up sources' current a fin, so its node sits at vgp: 0.1 to 0.3 mV.

Balance loop unstable at icp 31
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** a 10 mV vctrl step oscillated at icp 31, and later overshot 51% with two swings at ff.
- **Cause:** the loop gain scales with Icp over 6 to 31, and the pole at vgp came below the crossover at icp 31.
- **Fix:** R1 2.5 kΩ, C2 8 pF and 4 pF on the dummy node: 14 to 27% overshoot, one swing, settled in 49 to 105 ns.

Pulsed mismatch far from the static figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** pulsed 3.7% against −0.5% static (seed 1, icp 31, tt) with sinks at 64 fins a µA.
- **Cause:** each switching edge moves the sinks' common drain, and the top sink device's gate-drain capacitance kicks the shared sink gate, which sat behind a 2-fin pass device.
- **Fix:** a bypass capacitor on each sink gate (20 fF × 2^bit) and 32 fins a µA.

Held run stopped on a latched pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the amplifier's inputs swapped (the planted fault in tests/faults/), the pump bench at ff gave no figure in the CI run of the tree committed as 5c3e7e8: seed 2's held-current DC sweep found no operating point (singular matrix in a copy of cp_core), and its transient then stopped with "timestep too small" during the supply ramp, so the fault showed as a bench that could not run, not as a missed row.
- **Cause:** the latched loop leaves vgp at vdd and the up source off. The held copies then start with that source's inner nodes undriven, and the 2 ns maximum step of the fallback transient cannot follow them through the ramp.
- **Fix:** a third try, the same transient with steps of at most 0.1 ns, which ran through (one-off runs of the deck: a tighter trtol and gmin ran too; trap stopped as before). Each try keeps its own deck and log. The faulted pump at ff then gave 200.1% against at most 3%. The try costs time only on a run that the first two could not finish.
- **Later:** the held currents now come from one DC sweep (below), which converges on the latched pump for every seed at ff (199.97%), so the transient tries are no longer reached there; they stay as fallbacks.

Held sweep without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the held-current DC sweep of seed 17 at tt found no operating point and took 43 to 68 s of CPU before the transient took over, more than all the other held runs together. Plain Newton converged on no seed's copies, even in 2000 iterations, so each of a seed's three operating points spent 100 iterations before gmin stepping.
- **Cause:** dynamic gmin stepping stalled near 1.15e-10 S with the open-loop copy at vgp 0.52 V and vctrl 0.2 V; the same point with that copy at 0.3 V converged in 0.6 s. Not traced further.
- **Fix:** one copy of cp_core a code with both switches on, so that its output carries Iup − Idn and its supply pins the sum, one sweep for both loops and Icp, and the operating point straight from gmin stepping (noopiter). Every seed converges at tt, ss and ff in 0.6 to 1.0 s. No printed figure moved by more than 0.005 points (runs of the pump bench at each corner before and after, schematic).

Step runs at six Newton iterations a point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the four amplifier step runs took 87 s at tt, a third of the pump bench.
- **Cause:** every time point took about six Newton iterations, at maximum steps from 50 to 200 ps and with trap or Gear alike. The device-current test at abstol 1 pA holds the iteration on leakage-level currents.
- **Fix:** abstol 100 pA in the step deck (2.3 iterations a point) and 100 ps steps. At 50 ps, abstol 100 pA moved no printed figure by more than 0.02; 100 ps steps moved settle times by at most 0.05 ns and overshoots by at most 0.21 points (ff, icp 31 from 0.5 V). With a single pulsed cycle a width and a switch run that ends with its last pulse, the bench went from 5.1, 4.4 and 3.8 to about 2.1 CPU minutes at tt, ss and ff.

Force path in the trim
~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with trim high, C1's forced node moved by 18 to 22% of Icp·R, so the ring saw Icp·(R + about 2 kΩ) and the trim's rule set icp about a sixth low.
- **Cause:** the force path's own resistance, the ladder's and the tap switch's, carries the trim current too.
- **Fix:** the rule counts it (FORCE_SHARE = 0.2 in diglane/top.py). The ladder resistors scale with rfac as R does, so the share holds within ±1.5 points over the corners.

Force ladder floating while force is low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** vctrl drifted 31 to 35 µV a cycle at ss with the reference and feedback in phase, a net 0.16 µA into the filter, which the locked loop would hold with about 42 ps of static phase error at icp 13.
- **Cause:** with force low the ladder's header and footer were both off and the ladder floated. The 80-fin slvt header out-leaked the footer, the ladder rose to 0.61 V, and the three 16-fin slvt PMOS tap switches, 55 mV from conduction, put 148 nA into C1's node (a DC run at ss with an ammeter on every terminal on vc1 and vctrl; the pump's switches, the amplifier's inputs and vco_vi's gate each carried under 10 pA).
- **Fix:** the ladder rests at vss through its bottom resistor, the low tap switches through a pair of lvt NMOS devices whose middle node is pulled to vdd when off, and the other taps through rvt PMOS devices. 148 nA became 6 pA at ss, and at most 0.57 nA from 0.2 to 0.5 V at every corner and crossing.

Mid tap slow at ss and −20 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with a 32-fin rvt PMOS at the mid tap, the force bench's deck at ss and −20 °C read 1.2% low after 0.4 µs from 0.2 V.
- **Cause:** 0.33 V of gate drive on an rvt device when cold.
- **Fix:** 64 fins, 0.11%.

Force from a cold start
~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** at power-up vctrl and C1's node sit at 0 V, and a restart can find vctrl at a rail, while the force bench started from 0.2 and 0.5 V only. The bench now starts every fsel from 0 V, 0.2 V, 0.5 V and vdd, and reads vctrl at the start of the first band-search count, 256 ns after force as the RTL times it (``diglane/rtl.py``), over that count (256 reference cycles), and at 0.4 µs as before. On the lpf of 2f8155e (schematic, one ``signoff sim`` of each corner) the worst errors were:

  ====================================  ================  ==============  ==========
  corner                                at count's start  over the count  at 0.4 µs
  ====================================  ================  ==============  ==========
  tt                                    0.45%             0.03%           0.017%
  ss                                    2.55%             0.28%           0.25%
  ff                                    0.034%            0.034%          0.034%
  ss, −20 °C                            38.2%             4.5%            8.66%
  ff, 105 °C, 0.665 V                   0.141%            0.140%          0.140%
  ss, R and C 20% low                   0.59%             0.59%           0.59%
  ff, R and C 20% high                  3.68%             0.27%           0.26%
  ====================================  ================  ==============  ==========

  At ss and −20 °C the mid tap from 0 V read 0.205 V against 0.3325 V at the count's start and 0.304 V at 0.4 µs, and the high tap from 0 V 3.8% low at the count's start. At ss the low tap from vdd read 2.55% high, and at ff with R and C 20% high the mid tap from 0 V 3.68% low.
- **Cause:** each tap had a switch of one polarity. From 0 V the rvt PMOS of the mid and high taps has only the tap's voltage as gate drive (0.33 V at the mid tap at ss), and from vdd the low tap's NMOS pair has vdd less the tap. The ladder's own 1.7 to 1.8 kΩ at each tap with C1 (15.6 pF at ss) is already a time constant of about 28 ns, so a slow switch misses the count.
- **Fix:** every tap has an NMOS and a PMOS side. The mid and high taps get NMOS pairs (32 fins rvt on C1's node and 32 lvt on the tap, 24 and 24), whose middle nodes are held at vdd while off as the low tap's is, and the low tap gets a 24-fin rvt PMOS and a pair of 32 fins in place of 24. Each size is the smallest of those tried that kept its tap near 0.5% at the count's start at ss or at ss and −20 °C (the reasons are beside the devices in ``xschem/cells/lpf.sch``). The same bench on the new cell (schematic, one ``signoff sim`` of each corner):

  ====================================  ================  ==============  ==========
  corner                                at count's start  over the count  at 0.4 µs
  ====================================  ================  ==============  ==========
  tt                                    0.028%            0.014%          0.014%
  ss                                    0.51%             0.19%           0.18%
  ff                                    0.034%            0.034%          0.034%
  ss, −20 °C                            0.49%             0.030%          0.020%
  ff, 105 °C, 0.665 V                   0.140%            0.140%          0.140%
  ss, R and C 20% low                   0.59%             0.59%           0.59%
  ff, R and C 20% high                  0.42%             0.25%           0.25%
  ====================================  ================  ==============  ==========

  About 0.18% at ss and 0.25% at ff with R and C high is the taps' settled error, and the 0.59% with R and C low is the header's fixed resistance against a smaller ladder, as before. The rows force_count and force_count_ss_cold now hold the reading at the count's start to 1%.
- **Cost:** the leakage at C1's node with force low grows, most at vctrl 0.5 V, where the new NMOS devices' drain leakage adds to the PMOS switches' (DC sweeps of the cell alone at fsel 01, current into vctrl, one-off runs):

  ==================  ===============  ===============  ===============
  corner              vctrl 0.2 V      vctrl 0.35 V     vctrl 0.5 V
  ==================  ===============  ===============  ===============
  tt                  +5 → +15 pA      +21 → +69 pA     +60 → +211 pA
  ss                  −66 → −101 pA    +22 → +64 pA     +350 → +552 pA
  ff                  +7 → +18 pA      +25 → +85 pA     +76 → +279 pA
  ff, 105 °C          −167 → −264 pA   +30 → +98 pA     +587 → +935 pA
  ==================  ===============  ===============  ===============

  A positive current leaves the filter. By the scale of the note on the floating ladder (0.16 µA for 42 ps at icp 13), the largest change, 0.35 nA, is about 0.1 ps of static phase error. The spur bench was not rerun. The force path's share of the trim's resistance (force_shift_pct of the trim bench) fell from 20.3, 20.3, 19.8 and 19.7% to 18.8, 19.0, 18.3 and 18.4% at tt, ss, ff and ff at 105 °C and 0.665 V, against the trim rule's 0.2, and trim_drop moved from 0.53, 1.45, 0.44 and 2.04% to 0.52, 1.42, 0.44 and 2.02%.

NMOS pair's middle node stops the calibration-state runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the NMOS pairs above, the calibration-state bench at tt stopped with "timestep too small" 0.3 ns after force rose, in the run with both clocks held (trap, 1 ns largest step). Sizings near it stopped at ff instead, in a clocked run at the force edge or 0.24 ns into the trim_high run, and a copy of the bench with xmu 0.45 or with Gear stopped too (one-off runs, schematic).
- **Cause:** as the selected pair's gates rise, they lift its middle node from vdd to 0.81 V (tt, a Gear run of the same deck at 2 ps) before the pair conducts, and the node then falls to the tap within picoseconds. The lpf of 2f8155e does the same on its low tap: with fsel 00 in place of 01, its trim_high run at tt stopped 0.12 ns after the start, where the state file settled with force low meets force high. The calibration-state runs use fsel 01, so they never switched that pair.
- **Fix:** 20 fF on each pair's middle node, which keeps it within 16 mV of vdd. The bench then ran at tt, ss and ff with single and doubled wire loads, with forced_hold at 0.018, 0.026 and 0.045 mV (doubled 0.027, 0.013 and 0.054 mV) against 0.013, 0.004 and 0.092 mV on the old cell. trim_state_drop_mv (vctrl − V(C1) in the trim_high run, not a row) rose by 0.3 to 0.4 mV. At ss, started from a state consistent with force high, it is 48.59 mV on the old cell and 48.75 mV on the new, whose forced node moves less with trim (above), and the other 0.2 mV comes from the snap at the start of the run.

Spur operating point at ff with junction areas
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the spur deck at ff found no operating point, with the new or the old lpf, with or without vco_vi and lock_det.
- **Cause:** not traced further. The first singular node was a lock_det device's thermal node.
- **Fix:** rshunt 10 GΩ, which converges by gmin stepping. Against 1 TΩ it moved the edge found at tt by 0.05 ps.

Spur deck at a longer maximum step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** to cut the spur bench's CPU, its second search run at tt was tried at an 8 ps maximum step: the drift moved from −0.222 to +0.199 µV a cycle and the ripple from 0.48 to 1.39 µV (9 dB of spur). At 16 ps it stopped with "timestep too small" (one-off runs of the deck, schematic).
- **Cause:** not traced. The run is step-bound at 4 ps, and the ripple is a sub-µV quantity.
- **Fix:** none. The spur deck keeps 4 ps; the bench's CPU came down instead from the bias settle (500 ps steps where nothing switches) and from one count of each band shared by both targets.

Kvco from counts over fewer periods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the spur bench's two tuning levels counted over about two ring periods each, Kvco at ss came out 0.55% below the seven-level run's (4181.8 against 4205 MHz/V).
- **Cause:** the two levels differ by 4% in frequency, so 0.02% in each count is 0.5% of Kvco.
- **Fix:** accepted, because it moves ref_spur by about 0.05 dB. The counts keep the ring runs' own step, which holds each frequency within about 0.02%.

vctrl's drift is not the filter's drift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** vctrl's change per cycle fell from 45 to 13 µV over five cycles at tt while the filter's charge rose 4.5 µV a cycle throughout.
- **Cause:** the exchange between C1 and C2 through R after each change of the average pump current, with a time constant of 8 ns at tt and 12 ns at ss.
- **Fix:** the drift is taken from the filter's charge, (C1·vc1 + C2·vctrl)/(C1 + C2), sampled once a cycle.

Drift kinked near zero at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** a secant through the last two points took four runs at ff, the drift steepening from 0.4 to 5.5 µV a cycle per ps between −3 and −1.7 ps.
- **Cause:** not traced. It is the pump's and PFD's response to near-coincident edges.
- **Fix:** false position once the zero is bracketed.

Divider and detectors
---------------------

First cell stuck near a divide-by-1 pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first mmd run at tt and 3 GHz gave no fdiv edge at N = 8. Cell 0's fo rose for about 20 ps on each fi edge and fell back while fi was still high.
- **Cause:** charge sharing in stage 1 of the TSPC flop. The clock PMOS sat next to vdd, so the node between it and the input PMOS stack was left at vdd in the low phase. When ab fell in the high phase, that node shared its charge onto x, which rose to about 0.3 V and slowly discharged the stage-2 node through the slvt evaluate device.
- **Fix:** the clock PMOS is placed next to x in every stage 1 (the three flops of div23 and the retiming flop), so the input stack's inner node is cut off from x in the high phase.

Transient reported as short of its stop time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** one ratio of the mmd bench raised "the transient did not reach its stop time" although the log showed the full run.
- **Cause:** the stop time was written to the deck with six digits, and ngspice echoes the end time with six digits, which fell just under the unrounded stop time held by the bench.
- **Fix:** the bench rounds the stop time to four digits before it writes the deck and checks the end.

Reset pulse short at ff
~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with a NAND and five inverters in the reset path, the PFD's reset pulse was 49 ps at ff (63 ps at tt, 86 ps at ss), under the pump's turn-on.
- **Cause:** gate delay spreads by about 1.75 from ss to ff on this kit, so a chain centred for tt leaves ff short.
- **Fix:** two more 1-fin rvt inverters in the chain, which centres the pulse on the 60 to 100 ps window across corners.

Lock detector threshold set by gate delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first lock detector passed the xor pulse through an RC and a NOR into a NOR latch. With 30 kΩ the threshold at tt lay between 60 and 100 ps, and halving the resistor moved it only to 50 to 60 ps.
- **Cause:** about 40 ps of the threshold was gate delay, made of the two inverters in the delayed path and the time the NOR latch needs to flip. Gate delay spreads by about 1.75 over corners, so that threshold would not have held at ss.
- **Fix:** the direct input passes two inverters that match the delayed path, and the overlap of the two pulls down a kept node through a 2-fin stack, which needs only a few picoseconds of overlap. The threshold then follows R·C, with an ideal resistor (18 kΩ·rfac) and 24 fins of PMOS gate capacitance. It came out at 39.7 and 42.8 ps at tt and at 44.7 and 47.2 ps at ss.

Timestep too small in the lockdet bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with 22 kΩ, some lockdet runs at tt and ff stopped with "timestep too small" exactly on a breakpoint of the ref source, at 5.5 reference periods or on a later ref edge.
- **Cause:** not traced further. It appeared on pulse source breakpoints only, with the default reltol.
- **Fix:** the run ends half a nanosecond after the last rising ref edge that it checks, the first ref edge sits off the round times, and the deck uses reltol 3e-3.

Operating point failure at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** at ff and −20 °C with reltol 3e-3, the lockdet operating point failed on a singular matrix at the thermal node of a PMOS gate capacitor whose source, drain and body are all on vdd.
- **Cause:** not traced further. The same deck with the default reltol converged.
- **Fix:** the lockdet deck sets rshunt = 1e12 Ω, which leaves 0.7 pA on a 0.7 V node.

Power run stalls at 5 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the mmd power run (N = 16, 5 GHz input, tt) stopped with "timestep too small" at 15.65 ns, on a clock edge, with the default reltol and with reltol 3e-3. Moving the first clock edge by 1.37 ps moved the stall with it.
- **Cause:** not traced yet. It follows a clock edge, not a source breakpoint.
- **Fix:** none yet. The power figure is taken from whole output periods before the stall (6.4 to 12.8 ns).

The notes above are of the first cut. The second cut of the divider (two lvt TSPC flops a cell, no keepers, a
toggle for N = 16, fdiv from cell 0's own output), the PFD and the lock detector met the following.

Floating stage-1 node spoiled an evaluation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with slvt cells at 12 GHz and ff, N = 8 to 11 and 16 gave counts such as 8, 8, 4.
- **Cause:** in cell 2, x floats low through the high phase once fo has fallen. The rising modout kicked it to 0.24 V, and the slvt evaluate device pulled y to 0.36 V, leaving fo at 0.5 V.
- **Fix:** lvt devices throughout the cell.

Charge sharing on a stage-3 output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** cell 2's fo, floating high, sat at 0.58 V of 0.735 V.
- **Cause:** the node between the output and the clock device shared its charge in the low phase.
- **Fix:** the clock device is placed next to the output in every stage 3.

No fdiv edge at 1 GHz at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** at N = 16, cell 2's fo floated low for 4 ns and rose through its slvt pull-up's leakage (about 20 nA a fin at 105 °C). As the toggle's clock it turned the toggle's clocked pull-down on, so the toggle fell early and cell 2 never saw modin high.
- **Fix:** lvt throughout div23 and the toggle, about ten times less leakage. 12 GHz at ff still counts.

Timestep too small in the slow divider runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with a 10 ps maximum step the slow runs stopped on the clock driver at tt and ff, and later, with the second-cut ring's band 31 at ff (2.13 GHz), at 5 ps as well.
- **Cause:** not traced. It is always on the clock input or the first driver's output, with a pulse, tanh or sine source alike.
- **Fix:** 4 ps at most, a wire load on the clock input and rshunt = 1e12.

Operating points of the mmd deck and the PFD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the mmd deck's operating point failed once the PFD held its state on dynamic nodes. An edge-triggered PFD with neither side precharged had no operating point at any static input state.
- **Fix:** the mmd bench starts from 0 V with uic and raises en after 0.25 ns. The PFD's ref side keeps its precharge, both sides keep their keepers, and only the fb side holds dn.

PFD pumped up with the feedback leading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with fb 500 ps early, the first PFD gave up 1464 ps and dn 196 ps: with fb leading by more than fdiv's pulse width, it pumped the wrong way.
- **Cause:** the first PFD was not edge-triggered on fb.
- **Fix:** the second-cut PFD, edge-triggered on both inputs: dn 572 ps and up 66 ps in the same case.

PFD delay mismatch
~~~~~~~~~~~~~~~~~~

- **Failed:** without the fb side's precharge, fb to dn was 5 ps faster than ref to up, which would move the locked phase by as much.
- **Fix:** a 2-fin clock device on the fb side. The two delays agree within 0.5 ps at every corner.

Lock detector threshold asymmetry and late flag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the second-cut lock detector's lagging threshold sat 10 ps above its leading one at ss, and phase_ok rose 180 ps after the falling reference edge.
- **Cause:** the NOR's PMOS stack left an inner node charged when up rose first, and the 1-fin reference inverter also drove the clear RC delays.
- **Fix:** the stack swapped (1-fin PMOS, 2-fin NMOS), and the same RC from a higher R and a smaller C. The two thresholds now differ by 5 ps at most.

Divider miscounts at ss after its second output period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** a first cut of the cycles bench counted 12, 16, 12, 16 ring periods between fdiv edges at ss and N = 16. The mmd bench with three periods checked and N = 8 and 16 added at 5.0 GHz gave, at ss, 8, 8, 4, 8 at N = 8 and 8, 16, 12, 16 at N = 16 (5.0 GHz), and 8, 9, 5, 9 to 8, 11, 7, 11 at N = 9 to 11 (6.26 GHz); N = 8, 12 to 16 at 6.26 GHz and both slow runs counted right (schematic, 826ec84 with the longer count, ss only). Earlier one-off runs had counted N = 8 and 16 right at 5.0 GHz at tt and ff.
- **Cause:** the swallow term of div23's first stage was a stack of modout's device on top of p's, with x at the top. With p low (N = 8 to 11 and 16 in cell 2) the node between them was left high from an earlier period, and when modout rose while the clock was high and x was held low on its own charge, that node shared its charge with x, which rose to 0.21 V. The 1-fin lvt evaluate device then discharged y over the next 270 ps of the high phase, and fo rose with no clock edge, so cell 2 dropped a period (four ring periods).
- **Fix:** p's device, which does not change while the divider counts, sits next to x, and modout's at the bottom. The mmd bench now checks two periods after the first count, the second being where the lost period showed, and counts N = 8 and 16 at 5.0 GHz as well: no miscount at tt, ss or ff (schematic, f6fbdd3, 2.2 to 2.9 CPU minutes a corner against 1.7 to 2.2 before).

Loop and its benches
--------------------

Whole-loop operating point did not converge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first lock deck computed an operating point with en high, vctrl preset and two ring nodes
  held by .ic. Gmin and source stepping both failed, and removing blocks in turn moved the named node from the
  bank to the PFD and to the bias without a block that alone fails.
- **Cause:** not traced to one block. Each block converges alone.
- **Fix:** every whole-loop deck starts from the en edge with every node at 0 V but vctrl and the C1 node
  (uic). The reference follows fdiv while the bias, the pump and the ring start, so the detector sees no
  error, and a clock takes over between two fdiv edges with the 100 ps step. A short run of the same deck
  gives the fdiv edge at which to hand over. Runs that go on from saved node voltages now start from an
  operating point with every saved voltage held, which converges (see "Runs continued from a state kicked
  the pump's amplifier" below).

Whole loop stopped at ff at a 4 ps step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the cycles bench's main run at ff stopped with "timestep too small" on fdiv 3.1 ns after the switch. With rshunt = 1e12 it went on to stop on the PFD's reset node at 9.1 ns, and neither reltol = 3e-3 nor itl4 = 40 got further. Singular-matrix warnings named inner nodes of the bank's devices.
- **Cause:** not traced. The stall came once the PFD pulsed.
- **Fix:** every whole-loop run of the cycles bench takes at most 3 ps, which ran the whole 35 ns at every corner. The step also sets the ring's frequency in the whole loop (737 ppm between 4 and 3 ps at ff), so the preset and hand-over take the same step as the ten cycles; a 3 ps main run after a 4 ps preset read 21% in place of 68% at ff.

Pulse-source breakpoints stalled the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the lock, power and spur runs all stopped with "timestep too small" at 32 ns or 31.4 ns,
  each exactly on a breakpoint of a pulse source, with the trouble named on an unrelated constant source.
  Gear integration, reltol 3e-3 and trtol 1 all stopped at the same time.
- **Cause:** the step cut at a breakpoint, with the kit's devices switching at the same instant. Not traced
  further.
- **Fix:** the reference and feedback clocks of these benches are B-sources of tanh(20 sin) form behind
  200 ohms, which have edges of about 30 ps and no breakpoints.

Force path stalled at ff
~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the force bench stopped with "timestep too small" on its driver output just after the force
  edge at ff and −20 °C, at reltol 1e-4 and 1e-5 with trap integration.
- **Cause:** trap ringing on the stiff force path. Gear integration, and trap with a tighter abstol, both ran.
- **Fix:** Gear integration in the force bench, which reads only settled values, and a 1 ps first step.

Frequency step hidden in the phase step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first whole-loop run at tt went from −100 ps to +76 ps in 100 ns and was still moving
  away.
- **Cause:** while the reference followed fdiv during start-up, nothing held vctrl, and the pump's start-up
  current moved it by 11 mV and back. The ring in the whole loop also ran slightly slower than the ring
  run that set the preset. At the step the divider was about 1,900 ppm slow, so the loop saw a frequency
  step as well as the 100 ps phase step.
- **Fix:** vctrl is held at its preset through the test access until the step, and a 30 ns run of the
  whole loop corrects the preset by the ring's own gain before the run that finds the hand-over edge.

Stop time lost in the echo
~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** a whole-loop run that reached its end was rejected as short of its stop time.
- **Cause:** ngspice echoes the end time with six digits, which can fall just under a stop time with more.
- **Fix:** the check allows 2e-5 of the stop time.

Bank capacitance drifting after start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with vctrl held, band 6 at tt slowed from 5.009 to 5.002 GHz over the first 57 ns, still
  moving. The whole loop read this as a frequency ramp: it needed about 100 ps of static phase error at
  50 ns, and the ring ran slower than the short ring runs that set the preset.
- **Cause:** with a switch off, the node between the gate unit and its switch floats. It starts at 0 V and
  is pumped slowly by the ring node through the gate unit, so the off-state capacitance drifts.
- **Fix:** 10 Mohm from each of these nodes to vdd. The node sits at vdd, still floating at the ring's
  frequency, and the same run moved by 0.9 MHz in 57 ns.

Frequency error over its limit at tt with a fixed pump current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the lock bench at icp 15, in the CI run of the tree committed as b24b9b3, gave
  65.2 ppm over the last 32 reference cycles against at most 50 ppm, while the phase error met its row.
- **Cause:** band 6 locks 5.0 GHz at 0.41 V, where the mirror in vco_vi is leaving saturation and the
  local Kvco is about 2.2 GHz/V against the 3.25 GHz/V that the loop was designed for. The crossover
  falls to about 3.2 MHz, and the phase-step response still drifts by about 7 ps over the last 32
  cycles. A continuous-time linear loop (Icp, the filter's R, C1 and C2, and Kvco/N), a one-off scipy
  step response run outside the project and not kept until the model exists, gives 65.2 ppm at the same
  figures, so nothing else is needed to explain it. The trim of the plan would not have cured it: its
  slope over 0.36 to 0.64 of vdd is 2.96 GHz/V at tt, 1.35 times the gain at the locking vctrl, and
  sets icp 16, for which the linear loop gives 55 ppm.
- **Fix:** the gain trim measures the slope over the half of the force ladder on the side where the loop
  will lock (mid to 0.64 of vdd when the kept band runs slow at mid, mid to 0.36 when it runs fast), and
  sets icp = round(15 × 3.25 GHz/V / slope). The lock bench takes icp from the same rule on its own ring
  runs. At tt it sets icp 19, and `make lock` then gave 4.97 ps and 41.0 ppm (schematic).


Runs continued from a state kicked the pump's amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the bias, pump and filter alone, settled for 200 ns and then continued from their own last
  point, started the new run with vgp at 1.100 V where it had ended at 0.460 V, and it was still at 0.744 V
  5 ns later while the dummy node fell away from vctrl. The spur deck started from the same kind of state
  gave −48.4 dBc with vctrl falling 589 µV a cycle (one-off runs of the decks, schematic, tt; not kept).
  The hand-over and lock runs of the lock bench in e187ef7 went on from the preset run with uic in the
  same way, so its figures carry the same start.
- **Cause:** a state file holds the node voltages but not the devices' inner nodes (two a FinFET, 298 in the
  bias, pump and filter), which cannot take an .ic. With uic they started at 0 V, the first step drew
  charge through every device, and vgp, on its hold capacitor, took the kick; the amplifier slews it back
  at a few mV a ns. A second cause sat beside it: the state set the dummy node to vctrl, and at 45 ns of
  bias settling the amplifier had not yet brought it there (26 mV below at tt), so the hand-over run
  started with a 10 mV step on the dummy node and vgp moved by 13 mV.
- **Fix:** a run that goes on from a state starts from an operating point with the saved voltages held
  (no uic), which puts the inner nodes where those voltages put them; the same continued run then held
  vgp within 0.01 mV over 5 ns. The dummy node keeps its own value in the state, and the bias settles on
  its own for 200 ns, by when the dummy node is within 1 mV of vctrl (its time constant is about 60 ns
  at tt). The spur bench now starts from that settled state too, and gave −84.1 dBc at tt with
  17.7 µV of ripple.

Operating point of the disabled top
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the second-cut ring, the power and lock benches' first run, the whole top from the en edge, found no operating point with en low.
- **Cause:** not traced. The top with the first-cut ring converged from the same start; the second cut brought the ring's kit capacitors and the bank's held plates.
- **Fix:** the run from the en edge starts from its .ic values with uic, a settled bias among them (diglane/top.py). Runs that go on from a state still start from an operating point with the saved voltages held.

Pump unbalanced at the lock bench's phase step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the lock bench at tt on the tree committed as 3ae8b59 met its rows (3.94 ps, 0.17 ppm), but the phase error swung from −100 ps to +323 ps at 66 ns before it settled, and vctrl fell 13 mV below its final value, where a continuous-time linear loop with the same Icp (10 µA), R, C1, C2, Kvco (4.46 GHz/V) and N (16) crosses over at 4.2 MHz with 61° of margin and overshoots by 19 ps (a one-off calculation, not kept until the model exists). The run of 5c3e7e8's tree had done the same (+304 ps).
- **Cause:** the state that the main run starts from, the end of the 18 ns preset run, had vgp at 0.80 V and vga at 0.73 V, with the dummy node 40 mV below vctrl, where the settled bias had them at 0.52 V and within 0.4 mV. The preset starts the whole top from the en edge with uic, which is what kicked vgp (see "Runs continued from a state kicked the pump's amplifier" above); with the up sources off, the loop ran on the sinks alone until the amplifier had slewed vgp back.
- **Fix:** the state handed to the main run takes the bias's and pump's nodes from their own settled run, with the dummy node at vctrl (top.state_file). The lock bench at tt then gave 3.41 ps and 8.6 ppm, and the phase error overshot to +9.4 ps at 139 ns (run of the tree committed as 5573a3e, schematic).

Spur deck's detector held dn at the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the spur bench's first run pumped vctrl down by 7 mV at tt before the first reference edge, and the amplifier took about 20 cycles to settle again, longer than the cycles the first run leaves out.
- **Cause:** the PFD's operating point can come out with dn high, and it stays high until the first reference edge, which came 1 ns in.
- **Fix:** the first reference and feedback edges come 0.1 ns in (FIRST_EDGE in benches/spur.py).

Spur search restarting from the settled bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** each run of the spur bench's edge search started from the bias settled with both switches off, so each spent about ten cycles finding the amplifier's balance under the pulses before its sampled cycles, and the drift read in the first cycles of a run carried that start.
- **Cause:** the state saved after the bias settled has the amplifier balanced for a pump at rest, not for one pulsing every cycle.
- **Fix:** the first run leaves out 6 cycles, and each later run goes on from the node voltages at the end of the one before and leaves out one cycle after its edge move.

Static phase error from the pump's switch windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the filter's leakage cured, the spur bench still needed the feedback to lead by 9.7 ps at tt before the filter's charge held still, against the project row static_phase_error of at most 5 ps.
- **Cause:** each pump switch pair is steered by a PFD output and its complement. The PFD's true outputs lead their complements, so the up pair switches over from up's rise to upb's rise, while the dn pair switches over from dnb's fall to dn's fall: the up window runs longer than the dn window by the skew of both pairs, and the loop shifts the edges until the charges match (a one-off run of the pulsed detector, pump and filter at tt with every switch edge timed; schematic).
- **Fix, in part:** the PFD's pass gates, which hold up and dn onto their complements, at 1 fin: 9.7 to 6.5 ps at tt. Pump switches of 4 and 2 fins were worse, and stronger or weaker PFD output drivers moved nothing.

Static phase error from the pump's surplus of up charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** after the 1-fin pass gates the spur bench still needed fb to lead by 6.5 ps at tt and 10.8 ps at ss.
- **Cause:** the PFD's outputs already crossed together at vdd/2, within 2 ps, but the pump put out more up than dn charge at zero offset: 62 aC a cycle at icp 10 and 96 aC at icp 20 at tt, about 3 ps of longer up window and 26 aC that does not scale with the current, most of it as the pulse starts (one-off runs of the spur deck with ammeters in the vctrl switches, schematic).
- **Fix:** the fb flop takes its reset through an always-on 1-fin pass gate, so dn ends a few ps after up and the extra dn charge cancels the surplus. The surplus is matched, not removed, so the pulse is no longer balanced in time and the reference spur rose to about −90 dBc, far inside its −35 dBc row.

Static phase error with gate-driven detector inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the spur bench first drove ref and fb straight from B-source clocks behind 200 Ω. Once each was driven through two inverters, as gates drive both pins in the chip, and the offset was taken at the PFD's pins, the rvt pass gate of the fb flop's reset left fb lagging by 2.05 ps at tt and 2.62 ps at ss, against 0.36 and 1.12 ps before.
- **Cause:** the sharper input edges cut the pump's surplus of up charge, and the delayed end of dn now overcompensated it. Extra load on the delayed reset node moved the figure the wrong way, by about 13 ps/fF at tt and 31 ps/fF at ss, so that node's wire after layout needs its own check.
- **Fix:** the pass gate's pmos, which carries the rising reset that ends dn, at lvt. The static phase error is 0.32, 0.74 and 1.42 ps at tt, ss and ff (spur bench, schematic, a5c91a5), lock_det's thresholds did not move, and the reset pulse grew by 0.2 to 0.5 ps.

Spur operating point at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the spur deck started from the settled bias at ff and −20 °C found no operating point:
  source stepping and the transient operating point both failed, with the trouble named on the ref input
  (one-off run of the deck, schematic; not kept).
- **Cause:** not traced further. The same deck with rshunt = 1e12 converged, and with rshunt and reltol
  3e-3 it failed again, as in the lockdet deck's failure at ff.
- **Fix:** the spur deck sets rshunt = 1e12 Ω with the default reltol, which adds under 1 pA to any node.
  It then gave −93.7 dBc at ff.

Spur figures set by where the search enters the tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the edge search started from one guess, to save edge runs, static_phase_error at tt came out 0.54 ps from a first guess of 2.4 ps and 1.29 ps from one of −3 ps, against 0.32 ps from the earlier two-offset start, and ref_spur moved between −91.1 and −92.4 dBc over the same runs.
- **Cause:** near its zero the drift is flat at tt and ss (about 0.5 µV a cycle per ps of lag at tt), so the 1 µV tolerance spans several ps of edge offset. The ripple falls with lag as well.
- **Fix:** accepted, because both rows hold by wide margins. Every edge run holds one offset, N = 16 starts from 2.4 ps (about the skew of the two clock drivers) and N = 8 from where N = 16 ended, and both targets ended in one run at every corner (1.6 to 1.9 CPU minutes a corner, from 2.5 to 3.1).

Spur ripple read on too coarse a grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** moving the spur bench's measurement window by 1 to 50 ps changed the ripple by up to 4 dB of ref_spur.
- **Cause:** the ripple's first harmonic was taken on 64 points a reference cycle (50 ps apart), which sample the pump's kick on vctrl, a few tens of ps wide, at a few points or none.
- **Fix:** the window is resampled on a 1 ps grid; on it the ripple holds within 0.05 µV as the window moves. A test with a 20 ps kick train at three window offsets fails on the old grid. The spur at tt went from −92.0 to −92.4 dBc.

Mmd runs at a longer step
~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the mmd bench's slow run at an 8 ps largest step in place of 4 ps kept its counts at ss, but at ff (2.119 GHz) it stopped at 0.60 ns of 19.7 ns with no error line in the log.
- **Cause:** not traced. It is the clock-driver stop already met at 5 ps at ff.
- **Fix:** none. The mmd bench keeps 4 ps and stays at 2.3 to 2.8 CPU minutes a corner, over its share of 2. Chaining the ratios in one run would save only the start of each deck, about 3 s a corner, because each ratio still needs its own count from its enable edge.

CI over its time limit on two cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the CI run of the tree committed as 7b55ff0 did not finish within its 120 minutes on the
  CI machine, which has two cores; on this machine's eight cores the run of af8909a, the same code, had
  taken 102 minutes.
- **Cause:** the benches took about 270 CPU minutes in all, and the whole-loop run, the longest at about
  84 minutes, was queued behind the ten runs that come before it in the specification's order. The cost
  is the kit's BSIM-CMG: about 8 µs a device and iteration, about four Newton iterations a step at every
  tolerance tried (reltol up to 1e-2), and a step held at the maximum of 4 ps (2.5 ps in the ring runs).
  KLU and Gear changed nothing, and a larger maximum step stops the start-up with "timestep too small".
- **Fix:** less simulated time for the same rows. The osc bench steps vctrl 0.2, 0.35 and 0.5 V as the
  plan has it, and the ring runs load each phase with the lane load's capacitance (the lanes bench: 1.05 fF
  of lane inputs beside the 20 fF of wire at tt), which moved the osc figures by 0.5 points of overlap at
  ss and less elsewhere, and cut the bench from 25 to 10 CPU minutes a corner. The lock bench goes on from the node voltages at the
  end of its preset run instead of starting again from the en edge, and loads the phases with the same
  capacitance. The power bench settles the bias on its own before it starts the whole top. The spur bench
  leaves the ring out. The mmd bench steps at 2.5 ps as the ring runs do and waits one output period
  before it counts, the lockdet bench waits one reference cycle and bisects its thresholds in four steps,
  to 2.5 ps; a shorter wait can add a wrong count or flag, never hide one. Every bench starts at once, the whole-loop run at normal priority
  and the others at the lowest, so the whole-loop run takes one core from the start. The CI run of the tree
  committed as e187ef7, held to two cores of this machine, then took 105 min 41 s. The lock bench gave
  5.10 ps and 31.7 ppm; with the lane inverters in place of their capacitance it gave 5.05 ps and 29.8 ppm
  in 90 CPU minutes against 73.
- **Failed on the way:** ring runs with no lane load at all stopped with "timestep too small" at ff
  (band 0, 0.2 ns after the en edge, on the enable driver's output), at 2.5 ps.
- **Second cut:** with about 14 minutes left under the limit, the lock bench now settles the bias, pump
  and filter on their own (200 ns of about 150 devices) and runs the whole loop for an 18 ns preset and a
  5.8 ns hand-over, where it ran 30 ns and 21 ns from the en edge; the spur bench starts from the same
  settled state and runs 16 reference cycles where it ran 32 from the en edge; the power bench averages
  4 whole reference cycles where it averaged 8. A maximum step of 5 ps in the lock bench's whole-loop
  runs stopped the lock run at 123 ns with "timestep too small" on fdiv at tt, so the step stays 4 ps;
  12 ns of the whole loop at 5 ps had taken 13% fewer Newton iterations. Fewer checked periods in the
  mmd bench would have saved about 1 CPU minute a corner and were not taken. The CI run of the tree
  committed as da6ba26, held to two cores of this machine, then took 103 min 32 s (spec check 96.5
  minutes, fault run 6.4): the lock bench's own CPU time hardly moved (71 minutes against 73), and the
  other benches, about 95 CPU minutes, now end after it. The cut that remains is in the circuit: the
  divider is 267 of the 751 FinFETs of the whole loop and most of the mmd bench.

Fault runs timed off the two cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the two-core CI run of the tree committed as 8c3ace6 gave 77 min 36 s, of which the fault runs took 4.4 minutes. They need about 20 CPU minutes, so on two cores they cannot take under ten.
- **Cause:** while that run was held to cores 0 and 1, a watcher moved every other ngspice run on the machine to the remaining cores, and it told the CI's runs apart by their folder. signoff plants each fault in a copy under /var/tmp, so the fault runs were moved to the other six cores. The two-core time of that tree was about ten minutes longer than recorded.
- **Fix:** the watcher now leaves every process whose affinity is the CI's two cores, wherever it runs. The README gives the two-core time of the later run only.

Tests that read built netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** in a fresh clone, `bash .ci/run` stopped in its Python tests: the test that the ring deck refuses an unknown tap load met a missing build/netlist/levels/vco.sp first, and a divider deck test skipped itself for want of the built mmd level.
- **Cause:** the netlists are build products, not committed, and the test target ran before the netlist target. The ring deck read the level file before it checked its argument.
- **Fix:** the pytest target depends on the netlist target, the divider test no longer skips, and the ring deck checks the tap load before it reads any file.

Power read while the bias started again
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** on the bias of 90566ae the power bench read 0.035 mW for the pump and 4.943 mW in all at tt, against 0.085 mW and 5.002 mW on the bias before, with the same ring and spine.
- **Cause:** the whole-top run starts at an en edge from the bias, pump and filter settled on their own, and the bias starts again after it. The pump's supply fell from 155 to 12 µA and came back to 127 µA by 9.6 ns, where the bias before had taken about 2.6 ns. The averaged cycle, from the first divider edge after 4 ns, fell inside that dip.
- **Fix:** the averaged cycle starts at the first divider edge after 12 ns. The pump then reads 0.089 mW, the bias 0.104 mW and the total 5.013 mW at tt (``signoff sim power --corner tt``, schematic), for about 35 CPU seconds more.

Model and jitter
----------------

Settle bench over its CPU share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the settle bench, the transistor detector, pump, bias and filter closed through the behavioural ring and divider on each corner's own tuning run, met its three rows at every corner, but its 500 ns run took 10 to 12 CPU minutes a corner against its share of 2.
- **Cause:** the run holds a 4 ps largest step, about 5.4 ms a step for 223 FinFETs. The behavioural ring and divider alone hold their edges within 0.02 ps up to 20 ps. With the detector's inputs behind two inverters, 10 and 20 ps steps stopped with "timestep too small" at 0.4 and 42 ns; gear, trtol, itl4 and reltol options stopped at the same edge; breakpoints around each clock edge with 40 to 50 ps between ran at tt in 6.7 CPU minutes, moved the frequency figure from 9.2 to 17.3 ppm and stopped at ss. These are three recorded attempts at the step.
- **Fix:** the run ends 400 ns after the phase step. The three figures were first read from 500 ns runs cut at 300, 350, 400 and 450 ns: at 350 ns tt rose to 7.4 ps and 43.9 ppm, and at 400 ns the worst corner (ss) held 5.54 ps and 25.5 ppm. The 400 ns runs then gave exactly those figures, in 7.9 to 8.6 CPU minutes a corner, still about four times the share. The bench is in the sign-off at that cost.

Ring counts in shorter runs moved the trim code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the settle bench's band search, tuning levels and trim counts run as the spur bench runs them (waits sized from the counted period), icp came out 10 at tt where the lock bench's trim gives 11.
- **Cause:** the trim's count difference moved by 0.14%, and the rule gives 10.51 and 10.50 codes for the two, so the tt code sits 0.015 codes from a rounding edge.
- **Fix:** none needed. The settle bench keeps the lock bench's band search and trim.

Model bench timed out in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** in the two-core CI run of the tree committed as 88c30d9 the model bench gave no figure at any corner: it had not finished within its 30-minute time-out, so the second circuit fault, whose row it prints, could catch nothing either.
- **Cause:** as with the phases bench before it, the bench runs at the lowest priority on the core that the other benches share beside the whole-loop run, so its wall time is set by theirs, not by its own 4 to 5 CPU minutes.
- **Fix:** its time-out is 90 minutes, as for the other benches of that core.

Icp operating point at ff
~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the model bench's first ff run stopped in its Icp deck. A DC sweep of bias_cgm and one cp_core, with the icp bits altered between sweeps, found no operating point at icp 11 and 14; gmin and source stepping and the transient operating point failed too, noopiter moved the failures to icp 14 and 15, and itl1 = 1000 with gmin 1e-15 left them where they were.
- **Cause:** not traced. The pump bench met the same kind of failure at ff, on a sink's inner drain, with bias_cgm in the deck.
- **Fix:** one transient from 0 V with uic that holds bias_cgm and a cp_core copy for each code, with vctrl stepped through the levels (150 ns for the bias to start, then 20 ns a level, each read as the mean of its last 5 ns). It agrees with the codes that the DC sweep did solve within 0.05% at tt and ff, for about 4 CPU seconds.

Jitter over its row from the V-I converter's fixed share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first jitter estimate gave 4.91 ps at tt, 5.44 ps at ss and 3.73 ps at ff, against 4 ps (stretch 3 ps).
- **Cause:** vco_vi's fixed-share reference, a 3-fin nmos_sram device with its gate at vdd and a 16-fin diode, mirrored 1:24 into the ring's supply current, so its flicker noise reached the ring 576 times over in power: 83 to 87% of the jitter power. With that mirror's gate held by an ideal source the estimate was 2.29, 2.74 and 1.68 ps (one-off runs). The ring itself stands at about −160 dBc/Hz figure of merit.
- **Fix:** both references k times larger at the same current density, mirrored at 1/k the ratio, which puts 1/k of their noise power into the ring current: the fixed share at 1:1.5 and the controlled branch at 1:2. The jitter is 2.20, 2.67 and 1.71 ps (model bench on 0a51bf5), and the top's power at tt rose by 0.89 mW. Every band's frequency moved by under 0.04%. A low-pass on the mirror's gate was not taken, because every ring run reads its frequency about 0.3 ns after the en edge, where such a filter would still be settling.

False impulse sensitivity from the ring's drift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with one period for the whole edge train, a run with no kick charge read phase steps of up to 1.8 mrad, growing along the run, against a 6.5 mrad peak of the real steps.
- **Cause:** the ring's period still drifts after its start (0.7 fs a ns at tt). The ring supply and its current show no trend beyond 0.1 mV and 1.5 µA, so its source was not traced.
- **Fix:** the edge train is fitted as a cubic in the edge number, with an offset for each interval between kicks. A run with near-zero kicks now reads within ±0.15 mrad.

Tuning run stopped at its stop time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the model bench's shorter tuning timing (0.75 of a period to settle at each level), band 2's tuning run at ss stopped with "timestep too small" at 6.01 ns, its stop time, after every level had been read. With its start 10 ps later it stopped the same way at 6.02 ns.
- **Cause:** not traced. The run is deterministic. The same deck with its stop 1 or 10 ps later, with a 4.4 ps largest step, or with every level 10 ps longer ran through.
- **Fix:** a ring run whose only step collapse is at its stop time is made once more with every level 10 ps longer, in a folder of its own. Any other failure still stops the bench. The retried timing and the same with its start 10 ps later gave frequencies within 1e-4 of each other.

Checks that could not fail
~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** checks of a period, a charge or a jitter in seconds passed with the wrong value: 0.9 ps passed a check for 1.35 ps, and a pump charge of the wrong sign passed its check.
- **Cause:** pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, which is larger than every figure in seconds or coulombs.
- **Fix:** the model and jitter tests compare with no absolute floor. A pump charge of the wrong sign now fails three tests.

Model inputs held per corner name
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the model, lock and settle benches took the PFD's reset pulse, the pump's turn-on, the static phase error and lock_det's thresholds from figures held per corner name, and the settle bench took Icp at code 15 the same way. The doubled-wire run is still named ss, so its model got 100.2 ps, 0.30 ps and 38.7 and 41.2 ps, while that run's own spur and lockdet benches measured a static error of 2.72 ps and thresholds of 43.8 and 51.2 ps. Its model_agreement at ss rose from 3.53 to 6.59%, and a fault in the PFD or lock_det would not have moved the model (design review, finding 33).
- **Cause:** the benches that measure these figures cost 1 to 4 CPU minutes a corner, so their results had been copied in by hand.
- **Fix:** each of the three benches measures them in its own run, at its own code and vctrl. An aligned-edge run of pfd, lock_det, bias, pump and filter with vctrl held gives the reset pulse, the turn-on and the net charge of a cycle against the feedback offset, the lockdet bench's own run and bisection give the thresholds, and a pump current run gives Icp. The doubled-wire settle run at ss on 193242d gave its model 117.0 ps, 17.89 ps, 2.02 ps and 43.8 and 51.2 ps, and its model_agreement fell to 3.41%. The model bench's lock_time there stayed at 16.46 µs, which the control logic's 256-cycle lock windows set.

Current of the held vctrl alternating between steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first aligned-edge runs read pump turn-on times of 0.1 to 1 ps, and a cycle's net charge moved by up to 0.01 fC, 1 ps of offset at 10 µA, with the time at which its window began.
- **Cause:** under trapezoidal integration the current of the source that holds vctrl alternated by up to ±28 µA about its true value from one time step to the next, a mode that trap never damps. Read point by point, it crosses any level at once.
- **Fix:** the current is taken as its mean over each time step, which is the charge that the step moved, and each cycle's window holds whole steps. At tt the turn-on then read 3.8 and 11.1 ps for the up and dn sources at a 1 ps step, within 0.2 ps of the same run under gear, and the charges at 1 and 2 ps agreed within 0.001 fC.

Aligned-edge settling cycles at a 10 ps step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the model bench's first tt run stopped in the settling cycles of its N = 8 point (icp 10) with "timestep too small" on ref's driver input at the first edge. The N = 16 point and the settle bench's point had run through at the same step.
- **Cause:** not traced. The same deck ran through at 8 ps. At the same code and vctrl a deck ran through at 10 ps with reltol 3e-3 and stopped under gear.
- **Fix:** the settling cycles run at 5 ps, for about 7 CPU seconds more a point. After twelve of them the next cycles came within 0.0005 fC of a run at 2 ps throughout, against 0.0008 fC after settling at 10 ps.

First code of the model bench's aligned-edge runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** at tt the model bench measured N = 16 first at icp 10 and then again at icp 11, the code that the RTL set, for 40 CPU seconds more.
- **Cause:** the first code came from the trim's unrounded rule, 10.498 for a count difference of 216.0 MHz, where the RTL rounds 464.5 / KCOUNT with KCOUNT a whole count, 44.
- **Fix:** the first code is the RTL's own rule at the nearest whole count. A ratio whose RTL code still differs, its count landing one away, is measured again at that code.

Bandwidth out of range after a temperature swing at held codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the control logic trims only on a loss of lock, a RATIO write, CTRL.restart or en, so the band and icp that it sets stay while the die heats or cools. With the band and icp that the RTL sets at one end of −20 to 105 °C held at the other end, the model bench read 2.80 to 7.14 MHz at tt, 2.54 to 6.83 MHz at ss and 2.80 to 7.02 MHz at ff, with 48.6° of least margin at ff (trimmed at 105 °C and run at −20 °C). The worst, ss trimmed at 105 °C and run at −20 °C, read 2.54 MHz against 3 MHz (``signoff sim model`` on 05573aa, one run a corner, schematic).
- **Cause:** at a held code Icp followed bias_cgm's current, which rose 1.8 to 2.0 times from −20 to 105 °C (icp 6 at ss 3.8 and 7.4 µA), while the ring's local gain in the held band fell only 1.19 to 1.35 times. n Vt ln 8 / R1 is proportional to temperature, and the lvt PMOS mirror's diode N9/N10 had 73 mV across it at 105 °C (tt), out of saturation, so the diode N3/N4 took 1.21 times the loop's current at −20 °C and 1.37 times at 105 °C. The model bench had judged every corner's loop at the codes trimmed at that corner alone, so the codes never met another temperature.
- **Fix:** the model bench runs the trim at each temperature end and judges the held codes at the other (``bandwidth_min_held``, ``bandwidth_max_held``, ``phase_margin_held``, and the same cases in the specification's rows). bias_cgm's K side is slvt against the lvt diode at K = 2, so I·R1 = ΔVt + n·Vt·ln 2 with a threshold step of about 60 mV that barely moves with temperature, its PMOS mirror is rvt, and R1 is 1.3 kΩ, which keeps 80 µA in the diode at tt. Icp at a held code now rises 1.3 to 1.5 times over the range, and the held cases read 3.58 to 5.33, 3.46 to 5.06 and 3.66 to 5.44 MHz at tt, ss and ff, with 53.2° least margin at ff (``signoff sim model`` on 90566ae, schematic).
- **Attempts,** each on the same bench at ss and ff: K = 8 on an slvt K side with R1 2.1 kΩ read 3.13 MHz at ss and put the jitter at ss at 2.531 ps, over the project's 2.5; K = 1, a threshold-step reference alone, with 1.17 kΩ read 3.54 MHz and 2.502 ps; K = 2 with 1.47 kΩ read 3.30 MHz but cut the amplifier's tail current at ss and 105 °C, so amp_settle read 145.3 ns against its 150. With 1.3 kΩ amp_settle reads 127.3 ns at ss and 115.6 ns at ss and −20 °C, where it was 105.1 and 143.5 ns.

Control logic
-------------

Port names that are keywords
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** diglane_ctrl did not compile with ports named ref and force, as the top level names them.
- **Cause:** both are keywords of SystemVerilog. Escaped identifiers compiled in Verilator, yosys-slang and Icarus, but would carry their escapes into the flow's netlist and constraints.
- **Fix:** the logic's ports are ref_clk and force_c1.

Lock flag one cycle late against the state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** lock stayed high for one cycle after a loss or a restart had already moved the sequencer to force.
- **Cause:** the lock monitor was enabled by the present state.
- **Fix:** the monitor is enabled from the next state, so lock and the state code change on the same edge. The smoke testbench checks it in every cycle.

Unknown fdiv count after a reset held from time zero
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the logic bench's first run stopped in the band search with an unknown band bit, because the fdiv count read as x.
- **Cause:** the bench's top declared rst_n as 0, so the fdiv domain's flops, reset on the falling edge of rst_n, never saw one, and fdiv had no edge during the reset because the ring starts 300 ns after en. In silicon the reset acts on its level, so this is a simulation effect.
- **Fix:** the bench starts rst_n high and every case pulls it low.

RATIO write lost after the reset release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** every ratio case locked in the band for N = 16.
- **Cause:** the write came in the cycle after the release, while the two-flop reset synchroniser still held the registers in reset.
- **Fix:** the bench writes RATIO four cycles after the release. Software must wait at least two reference cycles after reset (README).

Assertion rewriting broke the model's imports
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the logic bench's test module did not import, with an attribute error inside scipy.
- **Cause:** cocotb 2.1 rewrites the assertions of every module it imports, scipy included.
- **Fix:** the runner limits the rewriting to the test module (COCOTB_REWRITE_ASSERTION_FILES).

Second RTL run of one bench found no build
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the model bench's trim stage stopped in cocotb's runner with no build to test, after the search stage had built the RTL.
- **Cause:** the runner keeps its build's state in the runner object, and a fresh one cannot test without building.
- **Fix:** the logic bench's runner keeps one runner per build folder, so the model bench's later stages test without rebuilding.

Lock flag frequency error read as a wrong unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** at ss, signoff printed lock_flag_frequency as not measured (0.001 ppm against at most 50).
- **Cause:** the loop model has settled when lock is flagged, 512 cycles after closure, and signoff takes a figure that small for a slipped unit prefix.
- **Fix:** the model bench's entry takes lock_freq_error_ppm as printed.

Trim resolution taken as one count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the same ring and trim tables, the RTL read KCOUNT two counts apart in the model bench and the logic bench at tt for N = 15 (43 and 45) and at ff for N = 9 (34 and 36), so the code differed by one, while the model bench judged codes at KCOUNT and one count either way.
- **Cause:** KCOUNT is the difference of two counts, each good to one count of fdiv, depending on the divider's phase when a count starts.
- **Fix:** the model bench judges the codes at KCOUNT and up to two counts either way.

Logic bench timed out in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** in the two-core CI run of the tree committed as 24166c7 the logic bench gave no figure: it had not finished within its 20-minute time-out.
- **Cause:** as with the model and phases benches before it, it runs at the lowest priority on the core that the other benches share beside the whole-loop run, so its wall time is set by theirs, not by its own minute of CPU.
- **Fix:** the logic and reset benches have 90-minute time-outs, as the other benches of that core.


Calibration states
------------------

Trim with the pump's sources off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** every calibration would have ended in cal_fail. The trim bench of the tree committed as a02f5f2, run at tt on the schematic with only the pump's en held low, as the top then drove it in the trim states, gave vctrl − V(C1) of 0.371 mV at icp 4 against an Icp·R of 40.379 mV (−99.08%), and 0.380 mV at icp 15 against 144.97 mV (−99.74%). trim_error_pct read 99.74%, and vgp sat 175 to 178 mV off its balance. KCOUNT would then read near 0, under KCOUNT_MIN.
- **Cause:** the top fed cp_en to the pump's en, and the RTL raises cp_en only from loop closure on, so the up sources were off in both trim counts. The trim bench and the model's trim levels tied the pump's en to vdd, and the model's analog side added the trim's rise whatever cp_en was, so nothing saw it.
- **Fix:** the pump's sources and amplifier take the top's en, and cp_en only holds the PFD (next note). The trim bench, the model's trim levels (``diglane/top.py``) and the calibration-state bench take their levels from the RTL in Icarus (``diglane/rtl.py``), and the analog side gives no trim rise while the pump's sources are off. The trim bench at tt then gives 0.86%.

PFD running while C1's node is forced
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the forced counts would have read the target. The PFD, lock_det, pump, bias and filter of the tree committed as a02f5f2 (schematic), at tt with force high at mid, cp_en low and icp 15, with the reference through 200 Ω and two inverters and the feedback from a behavioural ring and divider that run 5% fast at the forced 0.350 V and follow vctrl at 0.9/V, ran 400 ns at a 5 ps step (211 CPU seconds). Over the last 64 reference cycles vctrl's mean was 0.2967 V, 53 mV under the forced level, C1's node sat at 0.3406 V, and the feedback ran 325 ppm under the reference, so a 256-cycle count would read 256 in place of 268.8.
- **Cause:** with cp_en low only the up sources were off. The PFD kept running, its dn pulses drove the sinks, and vctrl hangs off C1's forced node through R, so the ring was phase-locked by a dn-only loop whose pull range (about Icp·R·Kvco) is larger than a band step.
- **Fix:** the PFD has an en port that holds both flops in reset while it is low, and the top drives it from cp_en. The same deck on the new cells (schematic, one run) gave 0.34995 V over the last 64 cycles, the forced level within 0.1 µV, with the feedback at +5.000% and no up or dn pulse. The calibration-state bench holds this in every forced state at every corner (``forced_hold``).

Trim's high count on a vgp balanced at another code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** once the benches took the RTL's levels, the CI run of the tree committed as af2a78e (schematic) read trim_drop at 4.13% at ss against 0.86% at tt and 0.75% at ff, with the current into the filter 4.15% over Icp at icp 4. The model's trim levels at ss rose by 76.5 mV where the same run with the pump balanced at icp 4 had risen by 72.4 mV, so the trim set icp 7 where it had set 8, and the crossover at ss fell to 3.65 to 4.38 MHz.
- **Cause:** the RTL switched icp from the idle count's 15 to the trial code 4 on the edge that raised trim, and trim opens the amplifier's path to vgp. The high count's up current therefore ran on the vgp balanced at icp 15.
- **Fix:** icp holds the trial code from the force step on, so the amplifier balances vgp at it through the search and the idle count. The trim bench then read 0.53, 1.45 and 0.44% at tt, ss and ff, and the trim at ss set icp 8 again (one ``signoff sim`` of each corner, schematic).

lock_det stops the calibration-state runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with lock_det on ref beside the PFD, the 300 to 400 ns calibration-state runs on the schematic stopped with "timestep too small" in 1 of 12 runs at a 10 ps largest step, in each of the 3 that ended at 15 ps, and in 13 of 24 at 30 and 40 ps over the three corners, most often within the first reference cycle. Without lock_det, 18 of 18 ran at 30 and 40 ps at every corner.
- **Cause:** not traced to one device. Deleting either lock_det's clear stack (N18 and N19) or the inverter that ends the clear (N22 and N23) let the run finish, as did a 5 ps step. More Newton iterations, a larger vntol, a stronger rshunt, Gear, or 20 fF on the clock input did not.
- **Fix:** none. lock_det is left out of the calibration-state runs, where it draws no current from the filter and the PFD that drives it is held. At 5 ps the bench would take about 11 CPU minutes a corner against its 2, so the item stood open in ``signoff/pending`` until the cause in the next note was found.

lock_det's runs stopped by a Newton step that could not be retried
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with lock_det on ref beside the PFD and phase_ok loaded as in the lockdet bench, the deck of the
  force group with the feedback 5% fast stopped with "timestep too small" at 0.281 ns at tt at the bench's 100 ps
  step (schematic, tree of 36863f7), on the first rising ref edge. lock_det alone on the same 200 Ω clock stopped
  at the same instant. ngspice's debug output showed every node at NaN. It names ref only because that is the
  first node in its list that no source sets.
- **Cause:** two things together. lock_det's inner nodes hold about 1e-16 C, a hundredth of ngspice's default
  charge tolerance, so the truncation check does not see them. 100 to 300 ps after each ref edge the inverter
  that ends the clear (N22, N23) switches from its RC-delayed input, away from any breakpoint, and the step,
  regrown to 40 to 100 ps since the edge, crosses it at once while the flag node and the clear stack's middle
  node float (the keeper holds the flag only when it is set). The Newton step there can run away, and ngspice
  evaluates the kit's OSDI models at the previous iterate, not at a prediction from the accepted points as its
  own MOS models do, so every shorter try starts from the failed one and fails down to 1e-22 s. lock_det alone,
  started with uic from the node voltages of its last accepted point, went on at 100 ps and at 1 ps. Besides, the
  flag's latch can sit set at the operating point, and its first clear then fights the keeper; that stopped most
  runs at 1.8 ns.
- **Tried without effect:** Gear of order 1 and 2, trtol from 1 to 1e6, itl4 3 to 200, reltol 1e-4, vntol up to
  1e-4, gmin 1e-10, KLU, a larger pivrel, 2 fF more on any one of lock_det's nodes, and B-source clocks with no
  breakpoints (stopped on the first edge). With the flag cleared at the start, a charge tolerance of 2e-16 and
  3e-16 C stopped the run at 293 and 3.5 ns.
- **The cell:** no fault found. The flag's low state is held by charge alone between clears. With the clock
  running it stays within ±42 mV at ff, 105 °C and 0.735 V. With the clock stopped it leaks up to 0.3 V, near the
  keeper's threshold, in 15 ns there and in 23 ns at ss, 105 °C, and the next clear fights the keeper.
- **Fix:** every deck of the bench sets the charge tolerance to 1e-16 C, and lock_det starts with its flag
  cleared (flag and middle node at 0 V), as it is after thousands of cycles with up and dn low. The runs from a
  railed vctrl enter force from cal_fail, where the PFD is held from the start, so that their clocks also run
  from the start: with the clocks started a period after an entry from locked, the flag had been set before the
  first clear and the run from 0 V stopped at 23.4 ns. All 18 clocked runs at tt, ss and ff then ran their 300 ns
  at the 100 ps step (db112d8, schematic).

forced_hold read the held run's truncation error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the CI run of fef9759 read forced_hold at 0.013, 0.0041 and 0.092 mV at tt, ss and ff. In the run
  of 2f8155e at ff (schematic) the trim_high state's held run averaged 408.0339 mV and its run with the feedback
  5% fast 408.1257 mV.
- **Cause:** the held run steps up to 1 ns, and under the default charge tolerance the truncation check let the
  slow settle after the trim step through with 90 µV of error. The same two decks with a tolerance of 1e-16 C
  averaged 408.1237 and 408.1241 mV.
- **Fix:** the tolerance of the note above. forced_hold is then 0.00010, 0.00003 and 0.00051 mV at tt, ss and ff
  (db112d8, schematic). The held runs from a rail take the clocked run's 100 ps step, because vctrl is still
  moving in their window: at 1 ns the held mean from 0 V at tt moved by 0.7 µV, against 0.09 µV between the
  clocked and held runs.

Calibration-state bench over its CPU share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the bench took 3.7, 3.3 and 4.2 CPU minutes at tt, ss and ff (db112d8) against its share of 2.
- **Cause:** with lock_det and the tighter tolerance a clocked run takes about 8400 points at 3.5 Newton
  iterations each, 31 to 35 CPU seconds, where it took 6500 points at 2.3 iterations and 15 seconds without
  lock_det. There are six clocked runs of 300 ns (two groups with the feedback fast and slow, and one run from
  each rail), and the two held runs from a rail take 10.5 s each at the clocked step.
- **Fix:** none found. Gear took 39 s a run, a tolerance of 5e-17 C 38 s, and vntol of 1e-5 and 1e-4 33 and 28 s.
  Without lock_det, with the same tolerance and the railed runs, the bench took 2.1 CPU minutes at tt (one run of
  db112d8's bench with lock_det removed). The bench is in the sign-off at its cost.
- **Attempts at the default tolerance:** the deck of the force group with the feedback 5% fast at tt, as the bench
  of 30425fb writes it (schematic), with the machine shared by other runs. As written it took 44 s, 9306 points
  and 29640 Newton iterations, and averaged 349.95021 mV over the last 64 cycles. lock_det's inverter N22/N23
  switches 195, 264 and 139 ps after each ref edge at tt, ss and ff, so the short steps are only needed in the
  first 400 ps of each half period.

  ======================================  =====  ======  ==========  ============
  deck                                    CPU    points  iterations  vctrl mean
  ======================================  =====  ======  ==========  ============
  as written, 1e-16 C                     44 s   9306    29640       349.95021 mV
  default, breakpoints                    46 s   12446   36457       349.95046 mV
  default, copy of N22/N23's output       41 s   8481    36866       349.95046 mV
  default, copies of three nodes          43 s   10103   38523       349.95046 mV
  ======================================  =====  ======  ==========  ============

  The breakpoints came from two pulse sources on dummy nodes, with corners every 50 ps from each ref edge to
  350 ps after it. The copies are VCVSs that draw nothing from lock_det and drive 1 pF on dummy nodes, so that
  the truncation check sees a copied node's charge: N22/N23's output alone, or with the flag and the clear
  stack's middle node.

  All of them ran their 300 ns. The breakpoints cut the step to a tenth of their spacing and add 32 points a half
  period. The copy lets the step follow N22/N23 alone, and the run then has fewer points than the tight
  tolerance's, but each point takes 4.3 iterations in place of 3.2. On 100 ns of the same deck with the copy
  (17 s, 2865 points, 4.4 iterations a point), abstol of 1e-10 and vntol of 1e-4 took 16 s with the same
  iteration count, xmu of 0.2 took 19 s, and Gear of order 2 stopped at 84.9 ns. The same 100 ns without
  lock_det took 5 s at 2.4 iterations a point. The cost is thus lock_det's Newton iterations at every point, not
  the points that its edges add, and no step control reaches it. The held runs take about a tenth of the bench
  (two at a 1 ns step and two of 10 s each at 100 ps), and the settled bias is already shared by the group's three
  runs, so neither would bring the bench to its share. To find where the iterations come from, the 100 ns deck
  with the copy ran on copies of lock_det with devices taken out (diagnosis only). Without the phase_ok stage
  (N24 to N32) it took 8785 iterations against 12713, without the clear stack (N18, N19) 11455, without both
  8580, and without the detector and flag (N1 to N17, R1) 12710. The phase_ok stage, whose stacked nodes float
  between ref edges, sets about a third of lock_det's iterations, and the cause within it is not traced further.
  The bench is unchanged, and on 30425fb it took 247 CPU seconds at tt on the shared machine, with the same
  figures (schematic).


Crossings
---------

Pump balance read before it had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** ``make crossings`` on the tree committed as 88c30d9 read pump_mismatch at 6.59% of Icp at ss and −20 °C against the limit of 3%. The pump bench of 525b227 at the same crossing (schematic) read 6.59% again, all of it at icp 6 and vctrl 0.2 V, where the mismatch-free pump's up and down currents already differed by 0.83% (3.6567 against 3.6265 µA); every other level of icp 6 and 31 read 0.34% or less.
- **Cause:** the bench, not the pump. The balance run starts every node from 0 V and read vgp at icp 6 and 0.2 V after 300 ns, where it was 0.459137 V. The same deck held at 0.2 V for 2 µs settled to 0.459338 V, 0.2 mV higher, which is 0.6 to 0.8% of Icp at the sources' gm/Id; it had reached 0.459338 V within a µV by 500 ns. At icp 31 the 300 ns reading was settled. The amplifier loop at icp 6 is slowest at the cold slow corner (a 10 mV step there settles in 143.5 ns), and its start from 0 V is slower still. The 250 ns after each later 75 mV step also left vgp moving by up to 0.18 mV over its last 50 ns (icp 6, 0.275 V, seed 18).
- **Fix:** the bench waits 600 ns at the first level and 400 ns at each later one, reads vgp 50 ns before each reading too, and prints the largest move as balance_drift_uv, held to 20 µV by the row pump_balance_settled. At ss and −20 °C it then reads 0.238% with a largest move of 5 µV, and 0.318, 0.807 and 0.281% at tt, ss and ff with 1 µV (one ``signoff sim`` of each, schematic). The crossing stays in CI as the row pump_mismatch_ss_cold.

Trim's drop at ff, 105 °C and 0.665 V from a state that the RTL does not drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** ``make crossings`` on 88c30d9 read trim_drop at 5.68% against 5% at ff, 105 °C and 0.665 V, with the pump's current through R 5.7% under Icp.
- **Cause:** that trim bench ran icp 15 with C1's node held at the low tap, a case that the control logic never sets: its trim counts run at the force step's mid level and the trial code 4 (``diglane/rtl.py`` reads them from the RTL in Icarus). The cause of the 5.7% at icp 15 from the low tap was not traced further.
- **Fix:** the trim bench runs the RTL's two trim states since 4a44344. On 525b227 it reads 2.04% at the crossing, with the current 2.04% under Icp (schematic, one run). The crossing stays in CI as the row trim_drop_ff_hot.

Kvco spread at ss and −20 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** ``make crossings`` on 88c30d9 read kvco_spread at 1.57 against 1.5 at ss, 0.665 V and −20 °C, in band 0, which locks 5.0 GHz there. The oscillator bench of 525b227 at that crossing (schematic) reads 1.573: Kvco/f is 72, 104, 113, 109, 98 and 86 %/V over the six 50 mV steps from 0.2 to 0.5 V.
- **Cause:** the low end. The ring current's step over 0.2 to 0.25 V is 90 µA against 169 to 179 µA in the middle of the range, because the slvt controlled source N3 is still near its threshold at 0.2 V at the cold slow corner. The top of the range falls less (86 %/V), since there the ring current has grown by 46%. ff, which is also at −20 °C, has the same shape (59 against 82 %/V, 1.404).
- **Attempts** (the oscillator bench at ss and −20 °C and at ff, one run each on the schematic, cells otherwise as at 525b227; N3 nmos_slvt 7 fins, N4 nmos_lvt 6 fins, their m as given; N13 a third source beside N3):

  ===  ====================================  ==============  ========
  run  change                                ss, −20 °C      ff
  ===  ====================================  ==============  ========
  A    N4 m 3                                1.517           1.360
  B    N3 m 6                                1.504           1.294
  C    N3 m 6, N4 m 3                        1.534           1.312
  D    N3 m 8, N4 m 3                        1.721           1.410
  E    N3 m 8, N4 m 2                        1.845           1.488
  F    N3 m 6, N4 m 6                        1.513           1.341
  G    N3 m 5, N4 m 5                        1.519           1.370
  H    N3 m 6, N4 m 5                        1.503           1.319
  I    N13 nmos_lvt 7 fins m 2               1.659           1.480
  J    N13 nmos_lvt 7 fins m 4               1.701           1.516
  K    N13 nmos_rvt 7 fins m 4               1.635           1.512
  L    N3 m 8, N4 m 8, N13 lvt m 4           1.798           1.470
  M    N3 m 6, N4 m 6, N13 lvt m 4           1.577           1.423
  N    N3 m 8, N4 m 8, N13 rvt 7 fins m 6    1.578           1.326
  ===  ====================================  ==============  ========

  A wider N3 moves the turn-on to lower vctrl and lifts the low end, but the middle rises with it and the top then falls (B: 92 to 130 and back to 86 %/V); more degeneration in N4 flattens the top and not the low end, and at −20 °C the lvt N4 itself limits the current at the top (E: 52 %/V at 0.45 to 0.5 V). Sources of a higher threshold beside N3 add gain in the middle of the range, where it is already highest. The wider sizings also raise Kvco/f by 20 to 80%, which would take the loop's crossover towards bandwidth_max.
- **Fix:** no sizing of that converter reached 1.5, and the row stayed unmet at 1.573. The converter is now complementary: a pmos_slvt source on vctrl (N13 with N18, a 40 nm stack of 20 fins) takes current out of the fixed share's diode, so that the fixed share falls as vctrl falls. Its gain is highest at 0.2 V, where N3's is lowest at the cold slow corner, and the sum stays nearly level, as in a rail-to-rail input pair. It adds no resistor, amplifier or bias, so the bands still follow the transistors alone, and the opposite passives move only the ring's load. The linear converter with an amplifier and a source resistor was screened and not built (attempt 7 under "Jitter of the V-I converter"): with vctrl at 0.4 to 0.5 V, the device and its diode have 0.2 V between them, too little for the current that I0/G ≥ 0.4 V asks. The cell of 65f02e4, in the oscillator bench (schematic, runs vi3E-osc-*, one run each), reads kvco_spread 1.419 at ss and −20 °C, 1.321, 1.445 and 1.292 at tt, ss and ff, 1.341 at tt and −20 °C, 1.385 at ff, 105 °C and 0.665 V, 1.449 and 1.416 with R and C −20% at ss and at ss and −20 °C, and 1.274 with R and C +20% at ff. The sign-off and crossing runs of the final tree are in the README.

Converter's reference stopped the ring's start at ss and −20 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the fixed share's sram reference made a 60 nm stack of three devices, all three gated by en, the oscillator bench at ss and −20 °C stopped in its plates run with "Transient op failed" (schematic, first run of the complementary converter).
- **Cause:** with en low every device of the stack was off, so its two inner nodes were held by leakage alone, and the operating point of the whole ring with en low did not converge. The same deck converged with the stack folded into one device.
- **Fix:** the two lower devices (N15, N16) take vdd on their gates and N8 alone switches, so the inner nodes stay defined while disabled.

Jitter of the V-I converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the complementary converter with a 60 nm reference and a 40 nm fixed-share mirror gives jitter_vco_vi_ps 1.186 at tt against the project's 1.0, and jitter_rms_ps 2.619 at ss against 2.5 (model bench, schematic, one run each; 1.325 and 2.68 with the converter before). The total at tt hardly moved (2.216 against 2.212 ps), since the ring's share rose from 1.221 to 1.29 ps and the filter resistor's from 1.066 to 1.13 ps with the new Kvco.
- **Cause:** split by device (a copy of the model with each device's noise switched off in turn, tt), the fixed share was the converter's largest source: its reference N8 gave 66% of the noise power at 100 kHz and 36% at 5 MHz, and the mirror N7 and N9 most of the rest. At 5 MHz, 64% was thermal. The stacks cut the flicker, so the cell alone reads 0.66, 0.70 and 0.80 of the old noise at 1, 2.5 and 6.3 MHz, but the loop passes mostly the noise near its 4 to 5 MHz crossover, where the floor is the fixed-share mirror's thermal noise. With about 0.2 V across N9 its gm/I stays near 11 /V, which stacks do not lower.
- **Attempts** (screens of vco_vi alone, ring supply held at 0.43 to 0.45 V: spread is the largest over the smallest d(ln I)/dV over the six 50 mV steps, and reads 0.02 to 0.04 above the oscillator bench; noise is sqrt(S_I)/I of the cell against the cell of 056ff09 at 6.3 MHz; model figures from the model bench, schematic, tt / ss / ff):

  ===  ==================================================  ===========================  =====  ==========================
  run  change                                              spread ss −20 °C / tt / ss  noise  model jitter_vco_vi_ps
  ===  ==================================================  ===========================  =====  ==========================
  3b   stacked reference and fixed-share mirror (056ff09)  1.356 / 1.284 / 1.298        1      1.186 / 1.364 / 0.837
  4a   fixed-share mirror at ratio 1                       1.349 / 1.278 / 1.293        0.913  not run
  4b   fixed share at 0.75, controlled at 1                1.355 / 1.275 / 1.291        0.804  not run
  4c   fixed share at 0.67, controlled at 0.76             1.353 / 1.281 / 1.297        0.771  not run
  4d   fixed share at 0.5                                  not monotonic at ss −20 °C   0.751  not run
  5    4c with a 1152-fin diode (17cbe21)                  1.416 / 1.315 / 1.415 [1]_   0.771  0.906 / 1.037 / 0.662
  6    4c with a 768-fin diode and a 512-fin source        1.419 / 1.321 / 1.445 [1]_   0.741  0.824 / 1.022 / 0.610
  ===  ==================================================  ===========================  =====  ==========================

  .. [1] oscillator bench, not the screen (runs vi3-osc-*, vi3E-osc-*).

  A mirror of ratio k below 1 passes its input side's noise, and the reference's, to the ring at k, while the output device's own noise stays; the supply current at tt grows from 3.76 mA (3b) to 5.64 mA (6) at 0.35 V on the ring. Ratio 0.5 lowers the noise little more and bends the tuning curve at ss and −20 °C. Attempt 7, a linear converter (an ideal amplifier holding vctrl on the source of a 1024-fin nmos_lvt, with a 256-fin pmos_slvt diode on its drain), passes 0.93 mA at vctrl 0.4 V and 0.10 mA at 0.5 V at tt, against the 1.09 and 1.36 mA that a 367 Ω degeneration (I0/G = 0.49 V) needs, because vdd less vctrl leaves 0.2 V for the device and the diode; its deck did not converge at ss and −20 °C, and its noise was not screened. It was not built.
- **Fix:** the fixed share's mirror at ratio 0.67 (a 768-fin diode N7 with N14, and a 512-fin source N9 with N17) and the controlled mirror at 0.76 (N5 into N6), with N13 at 20 fins to keep the falling half of the gain (65f02e4). The model bench (schematic, runs vi3E-model-tt, -ss, -ff) reads jitter_vco_vi_ps 0.824, 1.022 and 0.610 and jitter_rms_ps 1.970, 2.497 and 1.438 at tt, ss and ff. Split by device at tt and 5 MHz, the output devices N6, N9 and N17 give 49% of the converter's noise, the diodes N5, N7 and N14 28%, the reference 15% and N3 with N4 7%. The cost is power: the ring and converter draw 3.94 mW at tt against 2.59 mW for 3b, above the 1 to 3 mW that shared/architecture.md budgets for the ring. The ss jitter of 2.497 ps has 0.1% margin.

Disabled operating point of a 1152-fin diode at ff and −20 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** with the fixed share at ratio 0.67 set by a 1152-fin diode (17cbe21), the oscillator bench at ff stopped in its plates run with "Transient op failed, timestep too small" (run vi3-osc-ff, schematic).
- **Cause:** the operating point of the disabled ring deck did not converge at ff and −20 °C; dynamic and true gmin stepping and source stepping failed. Rerun alone, the plates decks of every oscillator corner failed at ff and −20 °C for diodes of 960, 1024 and 1152 fins, converged in all twelve for 512 and 768 fins, and failed elsewhere for 1280 fins. With 200 gmin steps the same deck converges to an ordinary state (pb at vdd, the ring supply at 0.1 V), so the Newton path failed, not the circuit. Larger N4 and N10 to N12, and 1-fin pull-ups on pbo and the tail, did not help.
- **Fix:** the diode stays at 768 fins and the ratio comes from a 512-fin source (65f02e4); all twelve plates decks converged before the benches were run.

Calibration-state runs stopped on the complementary converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first sign-off run with the complementary converter (schematic, six cores shared with other runs) gave forced_hold no figure: at tt the clocked run from vdd stopped with "timestep too small" at its first time point, and at ff the force group's held run did not find its operating point. Every other row was met.
- **Cause:** the runs hold 10 Gohm on every node, and the converter's new stacked nodes on vctrl's side made the operating point, where the pump and force path leave vctrl to its capacitors, and the steps past lock_det's edges fail at that shunt. On the ff decks 1 Gohm found the held run's operating point but stopped the clocked run 64 ns in, and 3 Gohm ran it through; holding vring at 0.43 V, more Newton iterations or another charge tolerance did not help.
- **Fix:** the runs that the bench compares (a group's held run and its two clocked runs, or a rail's held and clocked runs) run together again at the next shunt, 10, 3 and 1 Gohm in turn, when one of them stops, and the detail file says so. 1 Gohm draws 0.4 nA from a forced vctrl, alike in the runs compared.

Aligned-edge and calibration-state runs at ff on the converter of 65f02e4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the single-wire sign-off run of aee5214 (schematic) gave the model bench's rows and forced_hold no figure at ff: the shared aligned-edge settling run at N = 16 found no operating point at 10 Gohm at either step ("timestep too small; initial timepoint"), and the calibration state bench's clocked run of its first group stopped at 1 Gohm, 128 ns in, at a reference edge, with a time step of 1.25e-22 s. lpf_ripple_capacitor_tenfold was then reported as catching nothing, since phase_margin failed without it. The doubled-wire run of the same tree ran every row through.
- **Cause:** in both decks vctrl loads the converter, whose output node vring has no ring on it. The settling deck's operating point failed after dynamic and true gmin stepping and source stepping (ngspice reported a singular matrix at lock_det's node n11 first); 1 Gohm on every node, a 200 ohm load on vring, or the deck without the converter each found it. A load on vring did not move the calibration run's stop at 128 ns; integration by gear ran it through.
- **Fix:** the aligned-edge settling run has two more rungs at 1 Gohm (``SETTLE_STEPS`` in ``diglane/loop_inputs.py``), and its offsets run keeps the rung's shunt: 1 Gohm adds about 0.4 nA to vhold's current in every cycle alike, about 0.04 ps of static error. The calibration-state bench's ladder has a last rung at 1 Gohm by gear (``RUNGS`` in ``benches/calstates.py``). ``signoff sim signoff/diglane.toml model calstates --corner ff`` then gave every row (forced_hold 0.00255 mV, every ff group at the gear rung, about 8 CPU minutes for calstates against about 4.5 before).

Doubled wire loads
------------------

The doubled-wire run is every row of ``signoff/diglane.toml`` with every wire load doubled (``make doubled``).
Its first run, on the tree committed as 94998da, beside a single-wire run of the same tree (both schematic,
sharing six cores), missed three rows. The figures below are from the spur and lockdet benches (schematic).

Model bench stopped on the lock run's code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the model bench stopped at ss and ff with doubled wires: "N = 11 locked at icp 7, its trim run
  set 6" at ss and "locked at icp 14, its trim run set 13" at ff, so bandwidth, phase margin, jitter and
  lock time had no figure there, and the planted ripple-capacitor fault could not be judged.
- **Cause:** the bench's own check, not the loop. The lock run from reset counts the trim again, from its own
  divider phase, and each of the trim's two counts is good to one fdiv count, so KCOUNT can land a count
  away and round to the next code. The check asked for the same code in both runs. The linear loop already
  judges every code that KCOUNT and up to two counts either way give.
- **Fix:** the lock run's code must be one of the codes that the linear loop judged about the trim run's
  KCOUNT (``measure_model.check_lock_codes``); a code beside the trim run's is printed. The bench then gave
  every figure at ss and ff with doubled wires (``signoff sim ... model --corner ss,ff -D wires=double``).

Static phase error at ss with doubled wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** static_phase_error read 5.42 ps against 5 at ss with doubled wires (N = 16; 1.91 ps at N = 8),
  against 0.30 ps with single ones. tt and ff moved from 0.54 and 1.21 ps to 3.48 and 3.85 ps.
- **Cause:** the fb flop takes its reset through an always-on 1-fin pass gate, so that dn ends a few ps after
  up and cancels the pump's surplus of up charge. Load on that delayed reset node moves the figure by about
  13 ps/fF at tt and 31 ps/fF at ss ("Static phase error with gate-driven detector inputs" above), and the
  doubled run adds 0.15 fF to it and to each of its neighbours. The search's 1 µV a cycle tolerance, which
  spans several ps where the drift is flat, takes a share of the rest.
- **Fix:** the delayed reset comes from a 3-fin lvt pass gate (N44, from 1 fin) into 0.4 fF of its own
  (C2, with the passive spread, so the delay still grows at ss), so the node's wire is a smaller share of it.
  With doubled wires, dn's end moved against up's by 0.6, 0.9 and 0.4 ps at tt, ss and ff, against 1.8, 2.7
  and 1.3 ps before. The heavier reset node stretched the reset pulse by 10 ps at ss, so the reset driver
  went from 2 to 4 fins (N41, N42) with a 6-fin enable footer (N45). Screens on the lockdet deck at zero
  offset, dn's end less up's in ps with single and doubled wires (schematic, one run each):

  ====================================  ============  =============  ============
  sizing                                tt            ss             ff
  ====================================  ============  =============  ============
  as before                             5.21, 7.03    7.15, 9.81     4.00, 5.25
  N44 2 fins, 0.2 fF                    4.52, 5.47    6.80, 8.20     3.21, 3.87
  N44 2 fins, 0.3 fF                    5.28, 6.24    8.13, 9.54     3.62, 4.28
  N44 2 fins, 0.5 fF                    6.88, 7.81    10.90, 12.30   4.48, 5.13
  N44 and N43 2 fins, 0.6 fF            6.94, 7.77    11.01, 12.26   4.45, 5.03
  N44 3 fins, 4-fin nmos capacitor      3.34, 3.97    4.46, 5.38     2.72, 3.15
  N44 3 fins, 0.5 fF                    4.81, 5.42    7.62, 8.53     3.21, 3.63
  N44 3 fins, 0.4 fF (adopted)          4.28, 4.90    6.68, 7.60     2.91, 3.35
  ====================================  ============  =============  ============

  The reset driver at 2, 3 and 4 fins gave up pulses of 75.0, 71.6 and 70.7 ps at tt and 107.6, 102.0 and
  100.0 ps at ss (single wires). The spur bench then read static_phase_error at 0.54, 0.30 and 0.54 ps with
  single wires and 0.26, 2.72 and 0.53 ps with doubled ones at tt, ss and ff.

lock_det threshold at ss with doubled wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** lockdet_flags read one wrong flag at ss with doubled wires: phase_ok stayed high at a 60 ps
  offset. The thresholds, bisected to 2.5 ps, were 58.8 ps both ways, against 46.2 and 51.2 ps with single
  wires; tt went from 38.7 and 41.2 ps to 48.8 and 56.2 ps.
- **Cause:** the wire on the nodes ahead of the RC and on the flag path, not the RC. At ss with doubled
  wires, holding only lock_det's own wires at single gave 46.2 and 53.7 ps with no wrong flag; holding only
  e, c, e_p, nr, nr_s and e_s at single gave 48.8 and 58.8 ps and none wrong; holding only cb, bad and badb
  gave 53.7 and 58.8 ps and one wrong. A larger gate capacitor with a smaller resistor (16 fins and 19 to
  21 kΩ, 24 fins and 13 kΩ) moved nothing.
- **Fix:** a stronger front end and flag path, so the wire is a smaller share of each node: N8 to N10, which
  drive the RC, at 4 fins (from 2), N12 and N13 at 2 (from 1), N14 at 4 (from 2), N5 and N6 at 1 (from 2),
  and the RC at 27 kΩ into 16 fins (from 42 kΩ into 8). The thresholds, bisected to 2.5 ps, are 33.8 and
  36.2 ps at tt, 38.7 and 41.2 ps at ss and 31.2 ps both ways at ff with single wires, and 43.8 and 51.2 ps
  at ss with doubled ones, with no wrong flag. lock_det now loads up and dn with 8 fins of gate each, against
  7. Seventeen other sizings were screened on the lockdet bench; those without the stronger front end kept
  58.8 ps at ss with doubled wires.

Settling and pump balance runs at ff on the bias of 90566ae
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the doubled-wire run of 90566ae gave the settle and pump benches no figure at ff. The settling run found no operating point at 10 Gohm (singular at lock_det's node n11, then gmin and source stepping failed), and the balance run of seed 18 stopped with "timestep too small" on bias_cgm's enable inverter 2.3 ns into the supply ramp. The single-wire run of the same tree ran every row through.
- **Cause:** not traced beyond the nodes that ngspice named. The same settling deck found its operating point at 1 Gohm, and the same balance deck ran through at a 1 ns largest step, with a 10 ns supply ramp, or at reltol 1e-4.
- **Fix:** a settling run that stops runs once more at 1 Gohm (``settle_1g.sp``), about 0.4 nA at vctrl, under 0.1 ps of static error; a balance run that stops runs once more at a 1 ns largest step (``balance_<seed>_fine.sp``), whose settled readings are all that the bench takes. ``signoff sim signoff/diglane.toml pump settle --corner ff -D wires=double`` then gave every row (lock_corners 2.10 ps, pump_mismatch 0.285%).

Control logic layout
--------------------

fdiv counter too slow at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the first routed run of the flow missed setup on the fdiv clock at the slow corner by 111.6 ps
  against its 770 ps period, with the 5% derate.
- **Cause:** the platform's adder map (ADDER_MAP_FILE) builds the 16-bit increment of ``fdiv_counter`` as a
  ripple of half adders, about 928 ps from the first bit to the last.
- **Fix:** the flow clears ADDER_MAP_FILE, so ABC builds the carry for speed. Setup slack is +62.6 ps at the
  slow corner with the derate, with no change to the RTL.

Gray count's top flop merged with the binary count's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Found:** synthesis merges ``gray[15]`` into ``count[15]``, since the two bits are equal, so the
  synchroniser's first stage samples the binary flop for its top bit.
- **Cause:** the top bit of a Gray code is the binary top bit.
- **Fix:** none needed: the bit still comes straight from a register, with no decode in front of the
  synchroniser, and the crossing's max-delay covers it like the other fifteen.

Timing session stopped on check_setup
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the flow bench's one-corner timing session stopped on ``check_setup -unclocked``.
- **Cause:** this openroad has no such option.
- **Fix:** the session runs ``check_setup -no_clock``, and any warning it prints fails the bench.

Power total of n/a read as a figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** a test with ``n/a`` in place of the power report's total passed the flow bench's parser.
- **Cause:** the parser took any token in the total's column.
- **Fix:** the power and slack parsers accept numbers only, and the test stays.

Flow bench past its time-out in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the two-core CI run of 3e02745 stopped the flow bench at its own 30-minute limit, so the three
  flow rows had no figure. The bench takes about 10.5 CPU minutes.
- **Cause:** the bench ran at the lowest priority, like every bench but the whole-loop run, so on the second
  core it waited behind all the others, and its limit was one of wall time.
- **Fix:** the flow runs at normal priority beside the whole-loop run, and its own limit is 80 minutes, a
  guard against a hang and not a measure of its speed.

Held calibration-state runs stopped on the new force path
----------------------------------------------------------

With the complementary force taps merged beside lock_det in the calibration-state runs, the runs with both
clocks held stopped with "timestep too small": at ss the force group's held run at its 1 ns largest step
stopped 2.7 ns after the force edge (22.7 ns), and at a 100 ps step the trim_high group's held run stopped
at 23.3 ns, 3.3 ns after its entry (schematic, merged tree, one ``signoff sim`` a corner). tt and ff passed.

- With the reference held, lock_det's flag node is cleared by no edge and leaks towards its threshold, which
  it reaches in about 15 to 23 ns (ss, ff at 105 °C). The chip's reference never stops, so the held runs
  met a state that the chip does not.
- Fix: the held runs leave lock_det out, since it draws nothing from the filter, and every run, held or
  clocked, takes the same 100 ps largest step, so that the force edge is stepped alike in both. On the
  merged tree forced_hold read 0.00207, 0.00092 and 0.00238 mV at tt, ss and ff, and 0.00058 and 0.00195 mV
  at ss and ff with doubled wires, in 3.8 to 5.1 CPU minutes a corner on a loaded machine.

State levels timed out in two-core CI
-------------------------------------

The first two-core CI run of the five-case levels_tb (fresh clone of 1018c39, ``taskset -c 0,1``) stopped the
mmd bench at every corner: its read of the RTL's levels in Icarus ran past the reader's 120 s limit. The run
takes 1.3 CPU seconds, but the mmd bench runs at the lowest priority while the whole-loop and flow runs hold
both cores at normal priority, so it waited. levels_tb ends on its own cycle limit, so the reader's limit is a
hang guard alone, now 30 minutes.

Two-core CI over its 70 minutes
-------------------------------

- **Failed:** the two-core CI run of f6f4f52 took 76 min 2 s against the plan's 70: 61.6 minutes of spec
  runs and 13.6 of fault runs. Both phases are bound by their CPU time, about 126 and 27 CPU minutes, since
  the whole-loop and flow runs keep a core each and the rest fill both cores.
- **Cause:** the model inputs that the model, settle and lock benches each measure in their own run, and
  lock_det in the calibration-state runs. The lockdet bench and each of those benches ran the same threshold
  bisection at a corner (about 35 CPU seconds each), and the model bench runs again at three corners in the
  fault runs.
- **Fix:** the thresholds run once a corner in a sign-off run. The first bench that asks runs them in the
  run's shared folder (``spec/shared/lockdet_<key>``) under a file lock, and the others read its result. The
  key covers the header and the files it includes, the pfd and lock_det subcircuits and the offsets deck, so
  a bench with other wires or another detector runs its own. The lockdet, settle and model benches gave the
  same figures at tt as before, in 576 CPU seconds together against 727. The aligned-edge points are shared
  the same way, with vctrl held on a 1 mV grid, so that the settle and lock benches read the model bench's
  N = 16 point where their codes agree. The aligned-edge runs settle the
  amplifier at a 10 ps largest step with 100 Newton iterations allowed a step, where they took 5 ps; a run
  that still stops runs again at 5 ps. The static error from the state that it leaves moved by 0.03 ps
  (N = 16, tt), and each of these runs takes about 10 CPU seconds less. The model bench measured N = 8 at
  the code that its rule predicted and again at the RTL's, one away, at tt and ss. It now measures N = 16
  first, runs the RTL's trim with N = 16's timing standing in for N = 8, and measures N = 8 at the code that
  the trim sets. At tt the figures were unchanged and the bench took 197 CPU seconds against 304. The
  two-core CI run of 0a40f0a then took 61 min 57 s: 50.5 minutes of spec runs and 10.8 of fault runs.
- **Attempts that gave nothing** (schematic, tt, one run each on a machine shared with other runs):

  =====================================================  ============================================
  change                                                 result
  =====================================================  ============================================
  settling run at 8 ps with itl4=100                     140 s against 297 s, but freq_error_ppm 40.5
                                                         against 21.5: the edge times carry the step
  settling run at 10 ps with itl4=100                    stopped at 180 ns ("timestep too small", fdiv)
  20 fF on ref and fdiv, 10 and 20 ps steps              stopped at 3.6 and 0.4 ns on refsource
  the RTL's trim run ahead of the aligned-edge runs      the trim run closes the loop at its end, and
                                                         the analog side needs the timing there
  calstates clocked deck, 100 ns: as written             17.9 s, 3121 points, 9962 iterations
  the same without lock_det                              9.7 s, 2348 points, 5544 iterations
  rshunt 1e8; gmin 1e-10                                 16.4 s; 16.3 s
  default chgtol with itl4=100; reltol 3e-3              stopped at 1.9 ns; stopped at 0.26 ns
  chgtol 1e-15, 3e-16 and 3e-17                          stopped at 64, 3.5 and 52 ns
  trtol 20; largest step 400 ps                          stopped at 16 ns; stopped at 16 ns
  tanh clocks in place of the pulse sources              stopped at 0.08 ns
  KLU in place of Sparse 1.3 (aligned settling deck)     17.0 s against 16.2 s
  flow at 30% utilisation and placement density 0.45     567 CPU s against 560, the detailed router
                                                         6 min 13 s against 5 min 52 s
  =====================================================  ============================================

  Every "stopped" is ngspice's "timestep too small" at a clock node. lock_det nearly doubles the cost of a
  calibration-state run, through both more points and more Newton iterations a point.
