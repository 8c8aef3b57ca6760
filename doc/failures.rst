Design failures
===============

Each note gives what failed, its cause and its fix. Where the cause was not traced, the note says so.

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Spur operating point at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Failed:** the spur deck started from the settled bias at ff and −20 °C found no operating point:
  source stepping and the transient operating point both failed, with the trouble named on the ref input
  (one-off run of the deck, schematic; not kept).
- **Cause:** not traced further. The same deck with rshunt = 1e12 converged, and with rshunt and reltol
  3e-3 it failed again, as in the lockdet deck's failure at ff.
- **Fix:** the spur deck sets rshunt = 1e12 Ω with the default reltol, which adds under 1 pA to any node.
  It then gave −93.7 dBc at ff.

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
