# Canned ngspice runs

These decks were run with ngspice 45 in this folder, and the logs, waveforms and raw files beside them are
what the runs wrote. The tests read them in place of a simulation, through a stand-in ngspice that prints a
log. Every run used the `.spiceinit` that `diglane.ngspice.run` writes, except `fatal.sp`, because
`set ng_nomodcheck` there skips the BSIM3 parameter check that the deck is meant to fail.

| files | what the run shows | command |
|---|---|---|
| clean.sp, clean.log | two transients, both at their stop | `ngspice -b clean.sp > clean.log 2>&1` |
| early.sp, early.log | the first of two transients halted at 5 ns by a `stop when`, exit 0 | `ngspice -b early.sp > early.log 2>&1` |
| tstop.sp, tstop.log | a transient without a stop time, whose echo repeats the earlier end time | `ngspice -b tstop.sp > tstop.log 2>&1` |
| rc.sp, rc.log, rc.dat, rc.raw, rc_ascii.raw, ac.raw | a 1 kΩ, 1 pF step: wrdata of v(in) and v(out), binary and ASCII raw files of the transient, a binary raw file of an AC sweep | `ngspice -b rc.sp > rc.log 2>&1` |
| measures.sp, measures.log | measures that succeed and two that fail (out of interval), exit 0 | `ngspice -b measures.sp > measures.log 2>&1` |
| nowhere.sp, nowhere.log | wrdata into a missing folder, exit 0 | `ngspice -b nowhere.sp > nowhere.log 2>&1` |
| include.sp, include.log | a missing include file | `ngspice -b include.sp > include.log 2>&1` |
| fatal.sp, fatal.log | a BSIM3 model with a zero oxide thickness | `ngspice -b -n fatal.sp > fatal.log 2>&1` |
| noop.sp, noop.log | the same device in a transient, whose operating point fails and whose echo is empty | `ngspice -b noop.sp > noop.log 2>&1` |
| few.sp, few.log, many.sp, many.log | a subcircuit called with too few and too many nodes | `ngspice -b few.sp > few.log 2>&1`, the same for many |
| missing.log | a deck that does not exist | `ngspice -b missing.sp > missing.log 2>&1` |
| ring_abort.sp, ring_abort.log, header_ff.spice | the osc bench's ring deck for band 0 at ff with a 16 ps maximum step, which stops at 183 ps with "timestep too small" | `ngspice -b ring_abort.sp > ring_abort.log 2>&1` |
| pulsed_nominal.sp, pulsed_nominal.log, header_tt.spice | the pump bench's pulsed deck on the mismatch-free pump at tt, three transients after an optran line | `ngspice -b pulsed_nominal.sp > pulsed_nominal.log 2>&1` |

The two ASAP7 decks were written by `diglane.ring.deck_text` (with `MAX_STEP` set to 16 ps) and by
`pulsed_deck` in `benches/pump.py` at commit b97ce80, with their include paths made relative to this folder.
They need `make netlist` first and `cells.spice`, the leaf cells in one file
(`cat ../../build/netlist/*.spice > cells.spice`), which is not kept here. The ring deck ran in 4 s and
the pulsed deck in 30 s of CPU.

`lock_tt_transient.csv` and `lock_tt_prediction.txt` are the lock bench's own outputs from its run at tt on
the tree committed as 5573a3e (`signoff sim signoff/diglane.toml lock --corner tt`, schematic), kept
unchanged. The lock bench's model agreement is tested on them in place of the hour-long run.

The `flow_*` files are excerpts of ORFS and OpenROAD reports of `diglane_ctrl` on ASAP7, for the flow bench's
parsers. `flow_report.log`, `flow_finish.rpt` and the two `flow_timing_*.log` keep the lines of a real run as
they were written. `flow_route.log` and `flow_route_drc.rpt` were edited from it so that the router ends at
three violations, which the report lists one by one; a clean run leaves that report empty.
