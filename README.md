# Diglane

Diglane is an integer-N clock IP on ASAP7. It gives eight phases, 45° apart, from 2.5 to 5.0 GHz to a
block of serial receive lanes, from a 312.5 MHz reference, at 0.7 V ±5% and −20 to 105 °C. The ratio N
runs from 8 to 16, so the output steps in 312.5 MHz. The design turns on a current-matched charge pump:
each pump source steers its current either to vctrl or to a dummy node, and an amplifier balances the
same two sources at the dummy node, so the random mismatch of the sources drops out.

This is a pre-layout design on the kit's predictive FinFET models. Leaf cells are xschem schematics,
the levels above them are hand-written SPICE, and every bench is an ngspice deck written by a short
Python script.

## Block diagram

```
            +------+ up/dn +---------+ ipump +-----+ vctrl +------+ vring +----------------------+
 ref ------>| pfd  |------>| cp_core |------>| lpf |------>|vco_vi|------>| ring: 4 x ring_stage  |--+--> spine x8 --> ph[7:0]
            +------+       +---------+       +-----+       +------+       | 8 x cap_bank (band)   |  |
              ^  | up,dn     ^   ^ vgp          ^ force,fsel              +----------------------+  |
              |  +> lock_det |   +--- cp_amp    |                                                   |
              |      | phase_ok   bias_cgm      |                                                   |
              +--------- fdiv <---- mmd: 4 x div23 (ratio) <-------- fclk (tap of phase 0) ---------+
```

| block | file | contents |
|---|---|---|
| bias_cgm | xschem/cells/bias_cgm.sch | constant-gm reference with start-up, 10 µA into the pump |
| cp_amp | xschem/cells/cp_amp.sch | balancing amplifier, inp is the dummy node, inn is vctrl |
| cp_core | xschem/cells/cp_core.sch | steered sources, dummy node, 5-bit Icp (1 µA a step), vgp hold |
| lpf | xschem/cells/lpf.sch | R 10 kΩ, C1 13 pF, C2 0.9 pF, force switch and ratiometric ladder |
| vco_vi | xschem/cells/vco_vi.sch | vctrl to ring supply current, with a fixed share |
| ring_stage | xschem/cells/ring_stage.sch | pseudo-differential stage, stage-1 hold while en is low |
| cap_bank | xschem/cells/cap_bank.sch | 5-bit bank of FinFET gate capacitors, band 0 fastest |
| div23 | xschem/cells/div23.sch | TSPC 2/3 cell |
| pfd | xschem/cells/pfd.sch | tri-state PFD with a delayed reset |
| lock_det | xschem/cells/lock_det.sch | phase_ok high in a cycle whose up and dn differ by under 40 ps |
| spine_buf | xschem/cells/spine_buf.sch | tap, spine buffer and divider clock of one phase |
| charge_pump, vco, spine, mmd, lane_load, diglane | spice/*.sp | levels above, and the top with the lane load on each phase |
| lane_load (capacitance) | spice/lane_caps.sp | the lane load as its capacitance, for runs where the lanes carry nothing back |

## Results

Every figure below comes from the schematic netlists with 0.15 fF of wire load on every local net, run by
`signoff sim` or `signoff run` on the bench named. None comes from a layout, and none from the doubled-wire
run, which is not made yet. Corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, R and C +20%) and
ff (0.735 V, −20 °C, R and C −20%).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| range_low: slowest band at vctrl 0.2 V | ≤ 2.5 GHz | 1.59 | 1.28 | 1.89 | osc |
| range_high: fastest band at vctrl 0.5 V | ≥ 5.0 GHz | 8.77 | 6.53 | 11.29 | osc |
| band_overlap | ≥ 25% | 55.4 | 58.6 | 46.3 | osc |
| ref_spur at 5.0 GHz, icp from the trim | ≤ −35 dBc | −84.1 | −81.7 | −93.7 | spur |
| pump_mismatch, mean + 3σ, loop closed | ≤ 3% | 1.32 | 2.93 | 1.31 | pump |
| power at 5.0 GHz, icp from the trim | ≤ 30 mW | 0.875 | | | power (tt only) |
| lock_typical: phase error, last 32 cycles | ≤ 10 ps | 4.10 | | | lock (tt only) |
| lock_typical_frequency | ≤ 50 ppm | 21.3 | | | lock (tt only) |
| lock_flag_typical: cycles with phase_ok low, last 32 (project row) | 0 | 0 | | | lock (tt only) |
| mmd_count at 1.1 × fastest band (project row) | 0 | 0 at 9.64 GHz | 0 at 7.18 GHz | 0 at 12.42 GHz | mmd |
| lockdet_flags at 0, ±20, ±60, ±100 ps (project row) | 0 | 0 | 0 | 0 | lockdet |
| pump_startup: en edge to settled Icp and vgp (project row) | ≤ 800 ns | 42.6 | 48.4 | 26.7 | startup |
| force_level after 0.4 µs (project row) | ≤ 1% | 0.35 | 0.59 | 0.26 | force |

Other figures that the same runs print:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| Kvco/f over 0.2 to 0.35 V and 0.35 to 0.5 V, least and greatest over bands (%/V) | 37.5 to 80.6 | 35.2 to 81.3 | 35.9 to 74.4 | osc |
| lane inputs on one phase as a capacitance (fF) | 1.05 | 0.92 | 1.24 | lanes |
| band and vctrl that lock 5.0 GHz, local Kvco | 6, 0.409 V, 2.22 GHz/V | 2, 0.324 V, 3.66 GHz/V | 8, 0.329 V, 3.15 GHz/V | spur |
| icp that the gain trim sets for 5.0 GHz | 19 | 13 | 16 | spur |
| lock_det threshold, fb leading and lagging, to 2.5 ps (ps) | 38.7, 43.8 | 43.8, 46.2 | 36.2, 38.7 | lockdet |
| pump switch turn-on (ps) | 12.1 | 12.4 | 10.9 | pump |

The pump row at ss has little margin (2.93% against 3%). Its worst point is icp 31 at vctrl 0.5 V,
where the up source is near its knee, and the amplifier's offset (σ about 4 to 5 mV) is twice its
budget. The ring is starved hard (about 0.13 mW at 5.0 GHz against 3 mW in the plan), which keeps the
power low but has not been weighed against the jitter row, whose model is not built yet. The local
Kvco/f falls from about 85 %/V near 0.25 V to about 27 %/V at 0.5 V (the osc bench's 50 mV steps in the CI
run of af8909a; the bench now steps 150 mV), because the mirror in vco_vi leaves saturation at the top of
the range, so the model must use the local gain at the locking vctrl.

Rows that have no figure yet, and the parts not built, are listed in `signoff/pending` with their
reasons: the z-domain model (bandwidth, phase margin, jitter, lock time), the control logic with its
bench, reset test and flow, the phases, settle and cycles benches, two faults, the doubled-wire run,
the crossing runs and the datasheet.

## Charge pump matching

The pump bench draws 30 fixed seeds of threshold mismatch, σ = 20 mV/√(nfin·m) on every FinFET, and
measures (Iup − Idn)/Icp at vctrl 0.2 to 0.5 V at icp codes 6, 15 and 31. At each vctrl the pump
balances with both switches off, vgp is held, and the up and down currents are taken in turn. With the
amplifier loop opened, vgp is held at the value that balances the mismatch-free pump at 0.35 V.

![Pump mismatch against vctrl at tt, loop closed and opened](doc/plots/pump_mismatch_tt.png)

| icp codes 6, 15 and 31, vctrl 0.2 to 0.5 V | tt | ss | ff |
|---|---|---|---|
| mean + 3σ of (Iup − Idn)/Icp, amplifier loop closed | 1.32% | 2.93% | 1.31% |
| mean + 3σ of (Iup − Idn)/Icp, amplifier loop opened | 92.6% | 74.3% | 104.4% |
| dummy node's worst distance from vctrl, loop closed | 13.2 mV | 14.1 mV | 12.7 mV |
| pulsed check, seeds 1 to 3 at vctrl 0.2, 0.35 and 0.5 V | 0.59% | 0.65% | 0.64% |

Closing the amplifier loop takes the pump from about 90% to about 1.3% at tt. With the loop open, the
sources' random mismatch at 20 mV/√fins and their drift with vctrl stand in full; with it closed, what is
left is the amplifier's offset times the sources' output conductance, the switches and the finite gain.
The plot shows the nominal code; all figures are from the pump bench.

The same 30 seeds also move Icp itself: at icp 15, vctrl 0.35 V and tt the balanced up current has a
mean of 14.2 µA and σ of 3.1 µA (8.4 to 22.6 µA), against 14.9 µA without mismatch (pump bench at tt,
read from its balance logs; schematic). The trim sees only the ring, so this spread reaches the loop bandwidth in
full; the bandwidth rows wait on the model, which must carry it.

## Tuning and lock

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves come from the osc bench at tt (32 bands, vctrl 0.2, 0.35 and 0.5 V, each run from the en
edge with every node at 0 V, schematic). The ring runs of every bench load each phase with the lane load's
capacitance, 20 fF of wire and 1.05 fF of lane inputs at tt (lanes bench), in place of the lane inverters.
In band 0 at ff the frequency at all three levels came within 1 ppm of a run with the inverters, and
without any lane load the same run stopped at the en edge with "timestep too small" (a one-off pair of
ring runs of the osc deck, schematic, not kept).

![Lock transient at tt](doc/plots/lock_tt.png)

The lock bench runs the whole transistor loop at tt: bias, pump, filter, ring, bank, spine, divider, PFD
and lock detector, about 750 FinFETs, with each phase loaded by the lane load's capacitance (on the ideal
supply of the bench the lane inverters carry nothing back into the loop; the power bench runs them). The
same bench as it stood at e187ef7 gave 5.05 ps and 29.8 ppm with the lane inverters in place against
5.10 ps and 31.7 ppm with their capacitance, and took 90 CPU minutes against 73 (one run of each, side by
side on this machine; the run with inverters is not kept). Its own ring runs pick the band as the control
logic's search would (band 6; the six counts at mid vctrl are in its `prediction.txt`), the vctrl that
gives 5.0 GHz in that band (0.4094 V), and icp as the gain trim would (19, from a slope of 2.53 GHz/V
between 0.35 and 0.448 V). The bias, pump and filter first settle on their own for 200 ns with vctrl held,
until the amplifier has brought the dummy node to vctrl. An 18 ns preset run of the whole loop starts from
there at the en edge and corrects vctrl by the ring's own gain (to 0.4120 V), and its node voltages at the
end start the rest; each run that goes on from saved voltages starts from an operating point with them
held, so the devices' inner nodes start in place (`doc/failures.rst`). The reference follows the divider
until a hand-over between two divider edges, and the loop then runs 400 ns from a 100 ps phase step
(−100.2 ps at the first edge). The lock bench in the CI run of da6ba26, the bench that `make lock` runs,
gave (schematic; a run of the same bench outside CI gave the same figures):

| figure | limit | whole transistor loop, schematic, tt |
|---|---|---|
| final_phase_error_ps, worst over the last 32 reference cycles | ≤ 10 ps | 4.10 |
| freq_error_ppm, last 32 reference cycles | ≤ 50 ppm | 21.3 |
| phase_ok_misses, last 32 reference cycles | 0 | 0 |
| final vctrl | | 0.4117 V |

The phase error overshoots to +15.7 ps at 154 ns and then decays on the filter zero's slow tail, which
is what the frequency figure measures: the error still falls from 4.0 to 1.9 ps over the last 32 cycles
(times on the plot count from the en edge of the preset run).

The loop reached this in three steps, all at tt:

| run | loop | icp | phase error (ps) | frequency error (ppm) |
|---|---|---|---|---|
| `tools/swap_loop.py` | behavioural ring (Kvco 3.25 GHz/V), divider, PFD and pump | 15 | 2.81 | 16.3 |
| `tools/swap_loop.py --pump --pfd` | pump, bias, filter, PFD and lock_det on transistors | 15 | 2.87 | 21.9 |
| `tools/swap_loop.py --pump --pfd --divider` | and the divider | 15 | 3.95 | 25.6 |
| lock bench in the CI run of the tree committed as b24b9b3 | whole transistor loop | 15 | met (figure not kept) | 65.2 (missed) |
| lock bench in the CI run of af8909a | whole transistor loop from the en edge, icp from the trim | 19 | 4.97 | 41.0 |
| lock bench in the CI run of e187ef7 | the same, from the preset run's state with uic, lanes as capacitance | 19 | 5.10 | 31.7 |
| lock bench as it is now, `make lock` | bias settled alone, continued runs from an operating point | 19 | 4.10 | 21.3 |

The miss at icp 15 came from the ring's gain at the locking vctrl, 2.2 GHz/V against the 3.25 GHz/V the
loop was designed for; a continuous-time linear loop with the same Icp, filter and gain gives the same
65.2 ppm (a one-off scipy step response run outside the project and not kept; the z-domain model
that will replace it is pending). The trim now takes its slope over the half of the force ladder on the side where the loop will lock
(`diglane/top.py`, `doc/failures.rst`). With icp 19 the same linear loop gives 34.9 ppm, against the
41.0 ppm of the transistor run.

## Using it

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges
every row of `signoff/diglane.toml`, which includes the specification's limits in
`signoff/diglane.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The other tools are
ngspice, xschem and Python 3 with the packages in `requirements.txt`, which the Makefile installs into
`.venv`.

| command | what it does |
|---|---|
| `make lock` | the whole transistor loop at tt: prints the lock figures and writes `doc/plots/lock_tt.png`; it ends with status 1 while the bench's model_agreement_typical row has no figure (pending) |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make netlist` | the leaf netlists, with wire loads, in `build/netlist/` |
| `make plots` | the tuning and pump plots from fresh osc and pump runs at tt |
| `make doubled` | every row again with all wire loads doubled |

`bash .ci/run` installs what it uses and runs `make test`. Its run on a fresh clone of commit da6ba26, with
an empty HOME, held to two cores of this machine (`taskset -c 0,1`) as the CI machine has two, took
103 min 32 s and ended in SIGNOFF OPEN: every row that failed is in `signoff/pending`. Every figure in the
results tables above was printed by that run, except where a table names another.

The sign-off starts every run at once. The whole-loop run keeps one core at normal priority and the other
benches share the second at the lowest (`nice -n 19` in `signoff/diglane.toml`), so the check ends about
when the CPU time of all benches has been served on two cores. In the run above the spec check took
96.5 minutes and the fault run 6.4. That leaves about 16 minutes under the 120-minute limit, so a bench
added later must pay for itself first. The benches other than lock, about 95 CPU minutes on their own,
now end after the lock bench; the divider is the largest block of the whole loop (267 of its 751
FinFETs with the lanes as capacitance, where the plan counts about 450 for the loop) and the largest
part of the mmd bench, so a leaner divider is the next cut. The CPU time of each bench, from one run of
each at one corner on this machine beside other runs (schematic):

| bench | CPU minutes at tt, ss, ff |
|---|---|
| lock (tt only) | 71 (run of da6ba26's lock bench) |
| osc | 9.7 (run of da6ba26), 8.4, 10.9; in the CI run above its ngspice runs took 11.5, 10.6, 12.8 |
| mmd | 8.4, 9.8, 9.0 |
| power (tt only) | 6.4 (run of da6ba26) |
| lockdet | not run alone, 4.5, 4.7 |
| spur | 3.6, 3.9, 3.7 (runs of da6ba26's spur bench; the ss run before its rshunt line) |
| pump | about 2 each (wall time of earlier runs) |
| startup, force, lanes | under 0.2 each |

## Repository

| folder | contents |
|---|---|
| xschem/ | project FinFET symbols and the leaf schematics |
| spice/ | levels above the leaf cells, the top level, and the behavioural ring, divider, PFD and pump |
| benches/ | one script a bench; each writes its ngspice decks in its own run folder |
| diglane/ | measurements, mismatch draws, the ring run and the whole-loop deck shared by the benches |
| tools/ | netlist build, plots, and the loop with behavioural stand-ins |
| tests/ | measurement tests, and the planted faults in tests/faults/ |
| doc/ | design review, design failures and plots |
| signoff/ | the sign-off configuration, the locked limits and the open items |
