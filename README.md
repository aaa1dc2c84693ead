# newt-clamp

newt-clamp is the flow for reference IBIS 3.2 models and SPICE diode cards of a small sky130 I/O
cell set, made and checked with ngspice 45. Every table in the IBIS file names the ngspice run of
each of its columns, so a user who writes an IBIS reader can check it against these files and
repeat any number.

## Design

Every number in the model comes from an ngspice run, and every run goes through one job pool
(`lib/newt/pool.tcl`). A run is one deck in its own folder `build/runs/ID`, one ngspice start with
one load of the kit, and it does every analysis of its cell at its corner in that start.

| run | id | tables it writes |
|---|---|---|
| DC and AC of a cell | `CELL/CORNER/iv` | the fine sweeps of its tables (`off_gnd`, `off_vcc`, `low_gnd`, `high_vcc`, as its Model_type needs), the playback's unseen points in each driver state (`points_off`, `points_low`, `points_high`) and C_comp by AC (`ccomp_off`, or `ccomp_low` and `ccomp_high`) |
| V-t of a driver | `CELL/CORNER/vt` | each edge into each 50 ohm fixture (`rise_gnd`, `rise_vcc`, `fall_gnd`, `fall_vcc`) and both edges into the playback loads (`loads`), in one transient |
| model side of a playback | `CELL/CORNER/playback_STATE`, `CELL/CORNER/vt_playback` | the tables of the written file as B sources, with no kit |
| a bench's own run | `bench/BENCH/CELL/CORNER/dc`, `bench/vt/CELL/CORNER/vt` | as above, at signoff's corner, so a bench never writes a flow run's folder |

A column of the file names its table as `RUN:TABLE`. `bidir18/typ/iv:low_gnd-off_gnd` is table
`low_gnd` minus table `off_gnd` of run `bidir18/typ/iv`, and a C_comp named
`out18_4ma/typ/iv:ccomp_low+ccomp_high` is the mean of the two.

The pool keeps each finished run in `build/cache/KEY/`. The key is the sha1 of the deck with every
`.include` and `.lib` of a file outside `$PDK_ROOT` written into it, of the start-up settings and of
the ngspice version line, so a run whose deck is unchanged starts no ngspice, wherever the project
lies. Every deck runs its analyses a second time at reltol 1e-4, and a point that differs by more
than 0.5 % of the larger value (with the product's floor as the least value that counts: 1 uA of
I-V current, 0.5 % of a waveform's swing) fails the run. A failed run is never kept.
`build/runs/manifest.tsv` lists every run with its key, the ngspice version, whether it was
simulated or taken from the cache, its user and system seconds and its worst recheck, and
`build/pool.log` has a line for every ngspice start.

The I-V sweeps are ramps of the pad in a transient, one step every 2^-10 s, with a breakpoint on
every point. Under the kit's start-up setting `ngbehavior=hsa` ngspice solves each point of a `dc`
sweep from a cold operating point, which at the max corner needs gmin stepping at every point of a
1.8 V driver. The ramp starts each point from its neighbour's solution and gives the same currents
within 0.0022 of the allowance (bidir18 low at max, 5,851 points).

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
the V-t tables, [Rising Waveform] and [Falling Waveform] into 50 ohm to 0 and to Vcc. In the V-t
tables, t = 0 is the start of a linear ramp of the input from 0 V to Vcc (0 to 100 %) in 100 ps.
The V-t tables are judged before they are written. The file is played back on loads that were
never fixtures (10 pF; 100 ohm to Vcc/2; a 50 ohm, 50 ps line of 20 LC sections into 10 pF; 200 ohm
to Vcc/2; 1 kohm in parallel with 1 pF to ground; 50 ohm to Vcc/2; 150 ohm to ground; a matched
50 ohm, 300 ps line of 150 LC sections ending in 50 ohm to Vcc/2) with
Ku(t) and Kd(t) solved from the two fixtures, and compared with the transistor netlists on the same
loads, both timed by the transistor side's levels. An edge whose playback misses is left out of the
file and stands in `signoff/pending` at every corner with its measured error there.
`tclsh bin/newt-clamp pending` writes those items from the build; `make` fails when the list and
the build disagree.

The two-buffer path joins out18_8ma to in_pad through an RC line of 20 sections (50 ohm or 500 ohm,
2 pF in all, `decks/path_lines.tsv`), once as transistors and once as the file's models; the
delay and slew at the receiver's pad agree within 10 % (`reports/path.md`).

A SPICE `.model D` card is fitted for each kit diode that in_pad places (pw2nd and pd2nw at its
geometry), at each corner, from the diode's own DC and C-V runs by the local-exponential method,
and checked against the kit diode at biases never used in the fit before it is written to
`build/cards` (`reports/cards.md`).

The end of the file lists every run its columns name, with the run's key and ngspice version line,
so a user who holds only the file can repeat any column. `tclsh bin/newt-clamp deck RUN DIR`
writes the deck of run RUN to `DIR/deck.sp` with the start-up settings in `DIR/.spiceinit` and
prints its key, and `ngspice -b deck.sp` in DIR gives the tables the column names. The test
`tests/trace.test` does this for in_pad's [GND Clamp] typ column of the committed sample and gets
every row to its six written digits. The diode cards list their runs' keys the same way.

C_comp's min and max columns hold the least and the greatest of the three corners' values,
whichever corner made them, because IBIS orders C_comp by value and not by corner (IBIS Quality
Specification 3.0, section 5.1.1; the IBIS 3.2 text itself is not in the project's reference
library). For every cell of the set the ss value is the greatest, so the max column holds the
min corner's C_comp. The V-t playback, the Ku and Kd solve and the two-buffer path pair each
corner with its own C_comp (the slow-weak corner with the max column, the fast-strong corner with
the min column); IBIS leaves this pairing to the simulator, and the min and max figures hold for it
alone.

Each driver's [Model] holds Vmeas, Cref, Rref and Vref, the timing test load that its cell header
gives (`* ibis: vmeas`, `cref`, `rref`, `vref`). Every driver of the set uses Vcc/2 at typ for
Vmeas (0.9 V, 1.65 V for out33_8ma), with Cref 10 pF and Rref 1 Mohm to Vref 0 V.

Two parsers from PyPI, ecdtools 0.7.0 and eda-ibis-parser 0.1.1, read every written file in a venv
under `build/venv`, and every number they read is compared with the project's own reader's; each
parser's known misreading stands as a named exception with a test that shows it still happens
(`reports/ibis.md`).

The own reader reads only what the writer writes. IBIS files written by others are read by
`::newt::ibis::read_other` (`lib/newt/ibis_others.tcl`), which reads IBIS 3.0 and 3.2 and, in
files of IBIS 4.1, [External Model]. A keyword or line it does not read is refused with the
file's name and line number, never passed over. It reads the six sample files of the IBIS Open
Forum in `tests/fixtures/ibis-samples`, which `copy.sh` in that folder copies from the project's
shared folder. Their C_comp and I-V numbers read the same in ecdtools, except in cbt.ibs, of which
ecdtools reads no model because it does not know [Series Pin Mapping].

The benches that signoff runs at each corner are configured in `signoff/newt_clamp.toml`. They
check the following:

- the corner's supply and temperature against the file's ranges
- each table's span, and the tables left out
- each driver's settled levels by the file's Polarity, and its drive strength
- the receiver's thresholds both ways
- C_comp and [Ramp] against fresh runs, and [Ramp] R_load and the waveform tables' fixtures
  against those of the runs
- each waveform table's ends against the I-V tables' load line into its fixture
- the V-t playback, and how well each load's crossings are conditioned
- the two-buffer path
- the diode cards against the kit diodes
- the written file read by the two other parsers, and read back and written again by the own reader
- per corner, the tables and edges left out that `signoff/pending` does not list, those it lists
  that now measure worse, and those it lists that now pass

What is not built yet stands in `signoff/pending`, a row each with its reason. The plan is the
project's architecture document, which is shared with the project and not kept in this repository.
The method is in `lib/newt/`, the deck templates in `decks/` and the cells in `tests/cases/`.

## Running

The project runs with two commands.

| command | what it does |
|---|---|
| `make` | The main job. It hands every run to the pool (two workers, `make JOBS=N` for more), writes `build/ibis/newt_io.ibs`, plays the file back against the runs, and writes `build/report/iv.md`, `build/report/vt.md`, `build/report/path.md`, the diode cards in `build/cards` and `build/report/cards.md`. It fails when the committed samples under `models/` differ from the build. |
| `make test` | The tests (tcltest). The last line reads `N passed, N failed`. |

## Reports

The committed samples and reports are refreshed by three further targets.

| target | what it does |
|---|---|
| `make bench` | The benchmark, which is not a timed test. It runs the I-V stage (every `iv` run) from an empty `build/runs` and cache and records its wall time, ngspice starts and CPU seconds. For each table it compares the adaptive points with the least uniform grid that reaches the same worst error. It writes `build/report/bench.md`. |
| `make samples` | Copies the built IBIS file to `models/newt_io.ibs` and the diode cards to `models/cards/`, each behind a first line that names its source. The IBIS [Date] line aside, `make` checks that they equal the build. |
| `make reports` | Run after `make bench` and `make`. It copies `build/report/iv.md` with `build/report/bench.md` to the committed `reports/iv.md`, `build/report/vt.md`, `build/report/path.md` and `build/report/cards.md` to `reports/`, naming the run. |

## Tools

| tool | note |
|---|---|
| Tcl 8.6 with tcllib | packages `tcl` and `tcllib` |
| Python 3.11 or newer | the second TOML reader of the tests |
| python3-venv and PyPI | the venv of the two other IBIS parsers, pinned in `lib/newt/ibis_parsers.txt` |
| coreutils' `sha1sum` | the pool's keys |
| GNU make | |
| ngspice 45 | |
| sky130A | the kit, in `$PDK_ROOT` |
| `signoff` | the machine's sign-off command |

`.ci/run` installs the packages, checks the rest, and runs `make test`, `make` and
`signoff run signoff/newt_clamp.toml`, with one ngspice worker a core. It takes the accuracy rows (those whose `about` starts with
`accuracy:`) from the spec files, and it fails if one of them stands in `signoff/pending`.

## Sign-off

`signoff run signoff/newt_clamp.toml` judges the built files. Its benches re-run the transistor
netlists at each corner and play back the file, as configured in `signoff/newt_clamp.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`. No release is cut while that list holds a row. A row's key is one of signoff's
items (`newt_clamp:CHECK:ITEM`), `unbuilt:AREA:PART` for a part of the plan not built yet, or
`blocked:AREA:PART` for a part this machine can't build; its reason follows.

## Layout

| path | contents |
|---|---|
| `signoff/newt_clamp.limits.toml` | the one spec file, with the corners and the locked rows (a copy of the locked master) |
| `signoff/newt_clamp.toml` | signoff's configuration of cells, benches and faults |
| `signoff/pending` | what is not met or not built yet, with the reason |
| `bin/newt-clamp` | the flow's command line, one verb a step |
| `bin/vt-study` | the cell variants of `tests/cases/variants` through the whole flow, each in a copy under `build/study`; writes `reports/vt_study.md` |
| `bin/line-probe` | the line loads tried for the V-t playback, judged for conditioning; writes `reports/line_probe.md` |
| `lib/newt/` | the Tcl package, one file a step (`bench.tcl`, `rx.tcl` and `drive.tcl` hold what signoff's benches check) |
| `decks/` | ngspice deck templates, one job each |
| `tests/cases/` | the cells, one `.subckt` each with `* ibis:` header lines; the project's other test inputs in `tests/cases/inputs/`; the cell variants of the V-t study in `tests/cases/variants/` |
| `tests/misses` | the tests that fail as known misses of the product, each with its measured figure; printed by `make test`, never a pass |
| `tests/faults/` | deliberate test bugs that signoff applies to a copy |
| `models/` | the committed samples of the products, written by `make samples` and never edited |
| `reports/` | short committed reports, each naming the run that made it, written by `make reports`, `bin/vt-study` and `bin/line-probe` and never edited |
| `doc/vt_method.rst` | the V-t method: the fixture rule, the loads, the gate spread, the pre-drivers' sizing |
| `doc/design_review.rst` | every failing case found in review, with its severity, its fix and the test or run that covers it |
