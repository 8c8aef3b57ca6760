Diglane datasheet
=================

Diglane is an integer-N clock multiplier for a block of serial receive lanes on ASAP7. From a 312.5 MHz
reference it gives eight phases, 45° apart, at N × 312.5 MHz for N from 8 to 16, that is 2.5 to 5.0 GHz in
312.5 MHz steps. It runs from one 0.7 V supply (±5%) from −20 to 105 °C. It calibrates itself after reset:
a control logic block picks the ring oscillator's capacitor band, measures the loop's gain and sets the
charge pump's current. The loop bandwidth, the open loop's unity-gain crossover, is then 3.7 to 5.3 MHz at
the temperature of the calibration (each corner's own), and 3.5 to 5.4 MHz once the die has moved to the other
end of −20 to 105 °C with the band and current held, since a change of temperature does not start a new
calibration (the model, over every ratio, corner and trim outcome). The lane block then sees lock high and eight phases at the
programmed rate.

The loop is a tri-state PFD, a current-matched charge pump, a second-order RC filter with a ripple
capacitor, a voltage-to-current converter feeding a four-stage pseudo-differential ring with a 5-bit
capacitor bank on each of its eight nodes, a TSPC 2/3 multi-modulus divider and a lock detector. The pump's
sources steer their current either to vctrl or to a dummy node, and an amplifier holds the dummy node at
vctrl, so the up and down currents are matched in the very devices that drive the filter.

This is a pre-layout design on the kit's predictive FinFET models. The analog blocks are transistor
schematics with junction areas and 0.15 fF of wire load on every local net. Only the control logic is laid
out, through the kit's stock OpenROAD flow. The post-layout stand-in for the analog blocks is the same set of
rows re-run with every wire load doubled (the doubled-wire run).

Block diagram
-------------

::

              +-----+ up/dn +---------+       +-----+ vctrl +--------+       +-------------------+
   ref ------>| pfd |------>| cp_core |------>| lpf |------>| vco_vi |------>| 4 x ring_stage    |--> spine --> ph[7:0]
              +-----+       +---------+       +-----+       +--------+       | 8 x cap_bank      |     (8 x spine_buf)
                |  |          |  ^ vgp          ^ force, fsel                 +-------------------+
                |  +-> lock_det  cp_amp, bias_cgm                                      |
                |        | phase_ok                                                    |
                +---<----+--------- fdiv <---- mmd (3 x div23, toggle; ratio) <--------+
                          |
              +-----------v-----------------------------------+
              | diglane_ctrl: sequencer, band search, trim,   |<---- rst_n, register port
              | lock monitor (ref_clk domain, fdiv counter)   |----> lock, en, band, icp, ratio, cp_en,
              +-----------------------------------------------+      force, fsel, trim

Pins
----

The IP's pins, as the lane block connects them:

============================ ====== ====================================================================
pin                          dir    function
============================ ====== ====================================================================
vdd, vss                     supply 0.7 V ±5%
ref                          in     312.5 MHz reference; the analog top's ref and the logic's ref_clk
rst_n                        in     asynchronous reset, active low; released to each clock domain through
                                    its own two-flop synchroniser
reg_write, reg_addr[2:0],    in     register write port, sampled on the rising ref edge
reg_wdata[15:0]
reg_rdata[15:0]              out    register read data, combinational from reg_addr
lock                         out    lock flag
ph[7:0]                      out    eight phases at N × 312.5 MHz, ph[k] delayed by k/8 of a period; each
                                    drives 20 fF of spine wire and four lane inputs (4 n and 4 p fins each)
vctrl                        analog test access to the control voltage; leave open in use
============================ ====== ====================================================================

The control logic drives the analog top through these internal nets:

====================================== ==========================================================================
net                                    function
====================================== ==========================================================================
en                                     bias, pump sources and amplifier, V-I, ring and divider on
band[4:0]                              capacitor band, 0 fastest
icp[4:0]                               pump current, about 1 µA a step
ratio[4:0]                             divide ratio N, 8 to 16
cp_en                                  loop closed; while low the PFD is held in reset and both pump
                                       currents stay on the dummy node
force, fsel[1:0]                       hold C1's node at 0.36, 0.50 or 0.64 of vdd (the logic's force_c1)
trim                                   with force high, the pump's up current flows through R into the
                                       forced node
fdiv, phase_ok                         divider output and lock detector flag, back to the logic
====================================== ==========================================================================

Registers
---------

==== ====== ============================================ ========== =============================================
addr name   bits                                         reset      access
==== ====== ============================================ ========== =============================================
0    CTRL   0 en, 1 restart, 2 manual                    en 1       read/write; restart clears itself
1    RATIO  4:0 N                                        16         a write outside 8 to 16 is refused and sets
                                                                    STATUS.err
2    BAND   4:0                                          0          write: the band in manual; read: in use
3    ICP    4:0                                          15         write: the code in manual; read: in use
4    STATUS 0 lock, 1 lol, 2 cal_done, 3 cal_fail,        0          read; writing 1 to bit 1 or 4 clears it
            4 err, 11:8 state
5    KCOUNT 15:0                                         0          read: the trim's count difference
==== ====== ============================================ ========== =============================================

Registers must not be written in the first two reference cycles after reset. A legal RATIO write,
CTRL.restart or a loss of lock restarts calibration at the force step, unless CTRL.manual is set. In manual
the band and code come from BAND and ICP, and a loss of lock only drops lock and sets lol.

Calibration sequence
--------------------

After reset the logic runs the sequence below on the reference clock. Each count is of fdiv edges, taken in
fdiv's own clock domain and passed to the reference domain as a Gray-coded count through a two-flop
synchroniser.

===================== ========================================================================== ============
state                 what the logic does                                                        ref cycles
===================== ========================================================================== ============
bias wait             en high, icp 15; bias, pump sources and amplifier start                    256
force                 C1's node forced to mid, icp at the trim's trial code 4                    64
band search           five binary steps, each 16 to settle and 256 counted against 256           1360
neighbour             the band on the other side counted; the one nearer 256 is kept             273
trim, idle count      pump idle, 16 to settle and 1024 counted                                   1040
trim, high count      trim high, 64 to settle and 1024 counted, then icp = round(464.5 / KCOUNT)  1108
close                 force and trim low, cp_en high, cal_done                                   1
lock wait             lock after two 256-cycle windows with phase_ok in every cycle and counts   512 at least
                      within ±1 of 256
locked                lock held until four cycles without phase_ok in a row, or fdiv and ref
                      counts 2 apart; then lol is set and calibration restarts
===================== ========================================================================== ============

KCOUNT below 8, a code outside 1 to 31, or a target beyond the fastest or slowest band ends in cal_fail
with lock low. cal_done comes 4101 cycles (13.1 µs) after the reset release, and lock 512 cycles later at
the earliest.

At power-up, and at a restart after cal_fail or a loss of lock, C1's node can sit at either rail. Each force
tap has an NMOS and a PMOS side, so the node reaches mid from 0 V or from vdd before the first search count
starts, 256 ns after force rises (force bench, rows force_count and force_count_ss_cold).

Operating conditions
--------------------

=========================== ====================================================
condition                   range
=========================== ====================================================
supply                      0.665 to 0.735 V (0.7 V ±5%)
temperature                 −20 to 105 °C
reference                   312.5 MHz, driven by a gate; its own phase noise is
                            taken as a −150 dBc/Hz floor
divide ratio N              8 to 16
output                      2.5 to 5.0 GHz in 312.5 MHz steps
resistors and capacitors    ±20% over corners
=========================== ====================================================

The figures below are at three corners: tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R and C +20%) and ff
(0.735 V, −20 °C, R and C −20%). Six rows of the project run at crossings of the ranges that these corners
leave out (ss at −20 °C, and ff at 105 °C and 0.665 V).

Performance
-----------

Every row of the specification and of the project is listed below with its limit, the figure at the corner
where its margin is least, that margin, and its source. Sources are:

- schematic: a bench on the transistor schematics, with junction areas and single wire loads;
- model: the loop model, built at each corner from block runs on the schematics (the model bench), with the
  control logic's RTL for the lock figures;
- settling run: the transistor detector, pump, bias and filter closed through a behavioural ring and
  divider fitted to the corner's own tuning run;
- whole loop: the whole transistor loop at tt;
- RTL, RTL and model: the control logic in Icarus, alone or closed around the loop model;
- flow: the control logic's routed layout from the stock OpenROAD flow, timed at its slow and fast corners.

The doubled columns give each row's least margin in the doubled-wire run and where it falls. The single-wire
figures are from ``signoff run signoff/diglane.toml --release`` on a fresh clone of the tree committed as
84532b0, which ended SIGNOFF PASS, and the doubled-wire figures from ``signoff run signoff/diglane.toml -D
wires=double`` on the same commit, which ended SIGNOFF PASS too; the
flow's rows come from the same runs and are placed at the flow's own slow and fast corners. The table is generated by ``make doubled`` (``tools/doubled_table.py``).

.. include:: doubled_rows.rst

A margin is the distance inside the limit in the row's unit (negative outside). The rows without a limit are
printed for reference. Every row is met with either wire load. The least doubled margin is kvco_spread at ss,
1.487 against 1.5 (1.445 with single wires), and the jitter at ss is 2.464 ps with single wires against the
project's 2.5 (the specification's limit is 4 ps, 3 ps stretch). The loop's bandwidth and margin rows, which
the model judges at the gain where each band locks, are met at the CI corners, both at the codes that the
trim sets at the corner's own temperature and with a trim's band and codes held from one end of −20 to
105 °C to the other (bandwidth_min_held, bandwidth_max_held, phase_margin_held). The lowest crossover,
3.46 MHz, is that of ss trimmed at 105 °C and run at −20 °C, and the least margin, 53.2°, that of ff trimmed
at 105 °C and run at −20 °C. The crossings have no model run, and their kvco_spread is 1.419 at ss and
−20 °C and 1.449 at ss with R and C −20%.

The first doubled-wire run missed static_phase_error (5.42 ps at
ss) and lockdet_flags (a wrong flag at ss), until the PFD's delayed reset and lock_det's front end were
resized so that the wire is a smaller share of their nodes (``doc/failures.rst``, "Doubled wire loads").

The model, lock and settle benches measure the PFD's reset pulse, the pump's turn-on, the static phase error,
lock_det's thresholds and Icp in their own run, so the doubled-wire run's model rows use that run's own
figures (at ss 116.9 ps of reset pulse, 1.26 ps of static error at N = 16 and thresholds of 43.8 and 51.2 ps,
against 99.4 ps, −0.39 ps, 38.7 and 41.2 ps with single wires, model bench). model_agreement at ss moves from
2.64 to 3.75% of the step. lock_time does not move (16.46 µs at ss): lock is flagged at the end of a 256-cycle
window, and the doubled loop locks in the same window.

The whole doubled-wire table, every row at every corner with the change in its margin, is in
``doc/doubled.rst``.

Power
-----

Supply power at 5.0 GHz (N = 16) in lock, averaged over a whole reference cycle of the whole transistor top
at tt, from the first divider edge 12 ns after the en edge, once the bias and pump have settled, with each
block fed through its own 0 V source in the same run (power bench, schematic):

========================= ====== ========================================================
block                     mW     contents
========================= ====== ========================================================
vco (vco_vi, ring, bank)  3.947  the ring's supply current at 5.0 GHz in band 3
spine                     0.816  eight spine buffers and the divider's clock tap
bias                      0.104  constant-gm reference
pump                      0.089  sources, amplifier and the trim path
divider                   0.022  mmd
lane inputs               0.031  the four lane inputs on each phase (the lanes' own)
pfd                       0.0024
lock_det                  0.0010
filter                    0.0002 force ladder, idle in lock
analog total              5.013
control logic             0.455  the flow's estimate (see Control logic), an upper figure
total                     5.468  against the specification's 30 mW
========================= ====== ========================================================

These are from the power bench in the single-wire run of the performance table (schematic,
tt, band 3, icp 10, vctrl 0.348 V, ring at 5.005 GHz). With doubled wires the analog total is 5.49 mW. The
vco's 3.95 mW is over the plan's budget of 1 to 3 mW for the ring: the V-I converter's mirrors of ratio 0.67
and 0.76 cost about 1.4 mW for their lower noise (``doc/failures.rst``, "Jitter of the V-I converter").

The lane inputs are the lane block's own gates, which the phases drive; their share is listed because the
bench feeds them from the same supply. The control logic's power is the flow bench's estimate at its fast
corner, with OpenSTA's default activity and fdiv at 1.3 GHz throughout, from the same run; in lock fdiv runs at
the reference rate, so it is an upper figure.

Area
----

The area is an estimate, since nothing analog is drawn. Each FinFET takes its fins at the library's own
density (INVx4_ASAP7_75t_R, 0.324 µm × 0.27 µm for 24 fins, so 0.0036 µm² a fin, from the kit's LEF and cell
netlist), and every capacitor, C1, C2, the pump's hold capacitors and the bank's, takes 10 fF/µm². Wiring,
wells, guard rings and dummies are not counted. The lane loads are the lanes' own and are left out.
``tools/area.py`` gives the table from the built netlists:

.. include:: area_blocks.rst

The bias cell holds over half of the FinFET area: its mirrors are stacks of 16-fin devices with multipliers up
to 512, chosen for matching and output resistance at its low current.

Phase noise and jitter
----------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the phase noise is an
estimate from the impulse sensitivity function and .noise, not from a noisy transient. At the 5.0 GHz lock
point that the search and trim set, charge kicks walked over the ring's cycle give its impulse sensitivity,
and .noise of one ring stage at eight points of its cycle gives its device noise; the ring's free-running
phase noise follows as in "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee,
sections III to V). vco_vi, the pump with its bias, the filter resistor and the reference floor are added
through the linear loop's transfers, and the sum is integrated from 10 kHz to 100 MHz.

.. image:: plots/jitter_tt.png

================================== ===== ===== =====
rms jitter, 10 kHz to 100 MHz (ps) tt    ss    ff
================================== ===== ===== =====
ring                               1.242 1.644 0.875
vco_vi                             0.840 0.993 0.610
pump and bias                      0.745 0.875 0.562
filter resistor                    1.110 1.269 0.796
reference, divider and PFD floor   0.073 0.068 0.078
total                              2.010 2.464 1.447
================================== ===== ===== =====

These are from the model bench in the single-wire run of the performance table (model,
built from schematic runs at the 5.0 GHz lock point). The sources add in power. The project holds vco_vi's share at tt to 1.0 ps
and the total at every corner to 2.5 ps (rows jitter_vco_vi and jitter_corners); the specification's limit is
4 ps, with 3 ps as its stretch. The plot is the model bench's
spectrum at tt from the same run.

Lock time
---------

From the reset release, the logic's sequence reaches cal_done after 4101 reference cycles (13.1 µs). Lock
needs two good 256-cycle windows in a row, and the windows start at loop closure. The first window still
holds the loop's settling from the trim's levels, so lock is flagged at the end of the third window, 770
cycles after closure and 15.59 µs after the release, at every ratio at tt and ff and at N = 8 to 14 at ss.
At ss for N = 15 and 16 the second window fails too, and lock comes at the end of the fourth, 16.46 µs after
the release (lock_time row; RTL in Icarus closed around the loop model, model bench in the single-wire run of
the performance table, not the transistor loop). The whole transistor loop at tt settles from a 100 ps
phase step to 2.36 ps within 400 ns (lock bench, same run), which the plot shows.

.. image:: plots/lock_tt.png

Control logic
-------------

The control logic (``rtl/``, SystemVerilog) is synthesised and laid out by the kit's stock
OpenROAD-flow-scripts on ASAP7 (``flow/``, ``make flow``). ref_clk is constrained at 312.5 MHz and the fdiv
counter's clock at 1.3 GHz, its fastest during the band search at ff. The two clocks are asynchronous, and the
Gray-coded crossing is bounded to one fdiv period. phase_ok, which lock_det changes just after the falling
reference edge, arrives 0 to 100 ps after that edge (13.5 to 45.8 ps in the lockdet runs at tt, ss and ff). The routed layout is timed at the slow and the fast corner, each on its own,
with a 5% derate.

================================================================ ====== ============ ============
figure                                                           limit  slow corner  fast corner
================================================================ ====== ============ ============
router violations                                                0      0
setup slack with 5% derate (ns)                                  ≥ 0    0.0607       0.4300
hold slack with 5% derate (ns)                                   ≥ 0    0.0495       0.0219
standard-cell area, taps and ties included, fill left out (µm²)         418.0
cells                                                                   3536
power, default activity with fdiv at 1.3 GHz throughout (µW)                         455
================================================================ ====== ============ ============

These are from the flow bench in the single-wire run of the performance table, and the doubled-wire run
printed the same, since the flow has no wire variable. The power is the fast corner's, the
higher of the two that the flow loads, with OpenSTA's default activity and fdiv at its fastest throughout;
in lock fdiv runs at the reference rate, so it is an upper figure. The flow fault, the fdiv period typed as
77 ps in place of 770, fails the flow_setup row at −0.502 ns (flow bench on a patched copy of f8c69f0).

.. image:: plots/flow_layout.png

Tuning
------

.. image:: plots/tuning_tt.png

The tuning curves are from the osc bench at tt: every band at vctrl 0.2 and 0.5 V, and the band that locks
5.0 GHz in 50 mV steps.
