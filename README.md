# newt-clamp

newt-clamp is the flow for reference IBIS 3.2 models and SPICE diode cards of a small sky130 I/O
cell set, made and checked with ngspice 45. Every table in the IBIS file names the ngspice run of
each of its columns, so a user who writes an IBIS reader can check it against these files and
repeat any number.

## Design

Every number in the model comes from a run. A run is one ngspice run of one cell at one corner in
its own folder `build/runs/ID`, and its id is `cell/corner/analysis`.

| run | example id | contents |
|---|---|---|
| I-V sweep | `in_pad/typ/iv_off_gnd`, `out18_4ma/max/iv_high_vcc` | one driver state (off, low or high) with the pad swept on the table axis in one frame, ground-relative (pad = V) or Vcc-relative (pad = Vcc - V) |
| V-t fixture run | `out18_4ma/typ/vt_rise_gnd` | one edge into one fixture |
| V-t load run | `CELL/CORNER/vt_load` | the transistor side of the V-t playback on the loads |
| C_comp run | `CELL/CORNER/ccomp_off` (or `ccomp_low`, `ccomp_high`) | small-signal AC at the pad |

A table column named `bidir18/typ/iv_low_gnd-iv_off_gnd` is the first run minus the second, and a
C_comp named `out18_4ma/typ/ccomp_low+ccomp_high` is the mean of the two.

So far the I-V tables ([Pulldown], [Pullup], [GND Clamp], [POWER Clamp]) of all five cells of the
set are built at typ, min and max. They are written to `build/ibis/newt_io.ibs` and played back
against the transistor netlists at unseen bias points.

| cell | kind | note |
|---|---|---|
| `in_pad` | Input | clamps |
| `out18_4ma` | 1.8 V output | |
| `out18_8ma` | 1.8 V output | |
| `out33_8ma` | 3.3 V output on the spec's `vddio` supply | its axis is -3.6..7.2 V |
| `bidir18` | I/O with an enable, clamps and a receiver | its [Pulldown] is I_low - I_off and its [Pullup] is I_high - I_off, because its clamp tables carry I_off |

The file also holds the receivers' Vinl and Vinh, which are their DC trip levels over the corners,
and every cell's C_comp from small-signal AC at the pad. For the four drivers it holds [Ramp] and
the V-t tables, [Rising Waveform] and [Falling Waveform] into 50 ohm to 0 and to Vcc. The V-t
tables are judged before they are written. The file is played back on loads that were never
fixtures (10 pF, 100 ohm to Vcc/2, and a 50 ohm, 500 ps line into 2 pF) with Ku(t) and Kd(t) solved
from the two fixtures, and compared with the transistor netlists on the same loads. An edge whose
playback misses is left out of the file and stands in `signoff/pending` with its measured error.

The benches that signoff runs at each corner are configured in `signoff/newt_clamp.toml`. They
check the following:

- the corner's supply and temperature against the file's ranges
- each table's span, and the tables left out
- each driver's settled levels by the file's Polarity, and its drive strength
- the receiver's thresholds both ways
- C_comp and [Ramp] against fresh runs
- the V-t playback

What is not built yet stands in `signoff/pending`, a row each with its reason. The plan is the
project's architecture document, which is shared with the project and not kept in this repository.
The method is in `lib/newt/`, the deck templates in `decks/` and the cells in `tests/cases/`.

## Running

The project runs with two commands.

| command | what it does |
|---|---|
| `make` | The main job. It runs every run of the run list in parallel, writes `build/ibis/newt_io.ibs`, plays the file back against the runs, and writes `build/report/iv.md` and `build/report/vt.md`. |
| `make test` | The tests (tcltest). The last line reads `N passed, N failed`. |

## Reports

The committed reports are refreshed by two further targets.

| target | what it does |
|---|---|
| `make bench` | The benchmark, which is not a timed test. It runs the I-V stage (every I-V sweep) from an empty `build/runs` and records its wall time and ngspice starts. For each table it compares the adaptive points with the least uniform grid that reaches the same worst error. It writes `build/report/bench.md`. |
| `make reports` | Run after `make bench` and `make`. It copies `build/report/iv.md` with `build/report/bench.md` to the committed `reports/iv.md`, and `build/report/vt.md` to `reports/vt.md`, naming the run. |

## Tools

| tool | note |
|---|---|
| Tcl 8.6 with tcllib | packages `tcl` and `tcllib` |
| Python 3.11 or newer | the second TOML reader of the tests |
| GNU make | |
| ngspice 45 | |
| sky130A | the kit, in `$PDK_ROOT` |
| `signoff` | the machine's sign-off command |

`.ci/run` installs the packages, checks the rest, and runs `make test`, `make` and
`signoff run signoff/newt_clamp.toml`. It takes the accuracy rows (those whose `about` starts with
`accuracy:`) from the spec files, and it fails if one of them stands in `signoff/pending`.

## Sign-off

`signoff run signoff/newt_clamp.toml` judges the built files. Its benches re-run the transistor
netlists at each corner and play back the file, as configured in `signoff/newt_clamp.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`. No release is cut while that list holds a row.

## Layout

| path | contents |
|---|---|
| `signoff/newt_clamp.limits.toml` | the one spec file, with the corners and the locked rows (a copy of the locked master) |
| `signoff/newt_clamp.toml` | signoff's configuration of cells, benches and faults |
| `signoff/pending` | what is not met or not built yet, with the reason |
| `bin/newt-clamp` | the flow's command line, one verb a step |
| `lib/newt/` | the Tcl package, one file a step (`bench.tcl`, `rx.tcl` and `drive.tcl` hold what signoff's benches check) |
| `decks/` | ngspice deck templates, one job each |
| `tests/cases/` | the cells, one `.subckt` each with `* ibis:` header lines |
| `tests/faults/` | deliberate test bugs that signoff applies to a copy |
| `reports/` | short committed reports, each naming the run that made it, written by `make reports` and never edited |
| `doc/design_review.rst` | every failing case found in review, with its severity, its fix and the test or run that covers it |
