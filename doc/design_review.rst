Design review
=============

Every failing case found in review of the design and of its landings is kept in the table below
with its severity, its fix and the test or run that covers it. Rows R1 to R18 keep their numbers
from the Design review of the architecture. Rows J1 to J5 are the cases of the review of the job pool's change to the plan, and N1 to N5 the
cases met while it was built. Rows V1 to V8 are the cases of the review of the V-t checks' change
to the plan, and V9 a case found after it. Rows C1 to C4 are the cases of the second review of
the plan, L1 to L13 are the cases of the review of the first landing, and P1 to P12 are failing
cases of the parts that came later (the I/O cell, the 3.3 V cell and the V-t tables).

Severity is high where a wrong model or table could pass sign-off, medium where a run fails or
costs budget, and low otherwise.

A test is named by its file under ``tests/`` and its tcltest name, and runs with ``make test``. A
row is a ``[[spec]]`` row of ``signoff/newt_clamp.limits.toml`` and a fault is a ``[[fault]]`` of
``signoff/newt_clamp.toml``. Both are judged at every corner by ``signoff run
signoff/newt_clamp.toml``, and a fault must fail the row given in parentheses. A fix that is not
built yet names its row in ``signoff/pending``, or says "not built yet" where the list has none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Kit diodes at their default rs_int (981 pohm) give wrong pad currents and stall sweeps
       (tt, source -3.05e-5 A where the diodes carried -1.20e-5 A)
     - high
     - Kit diodes placed with ``rs_int=0``, any other value refused
     - ``r1_diode.test`` r1-1.1, r1-2.2, r1-2.3, ``ngspice.test`` ngspice-3.1, ``cells.test``
       cells-5.1 to cells-5.8
   * - R2
     - Diode cards without TNOM are rescaled to 27 C (pw2nd card fitted at 25 C is 21 % low at
       0.3 to 0.7 V, and 1100 times off at 0.35 V at 100 C)
     - high
     - TNOM of the corner in every card
     - Fault ``card_without_tnom`` (``card_current``); ``card_fit.test`` card-6.0, card-10.0 (a
       card fitted at 100 C: 0.097 of the allowance with TNOM, 3.78e4 without); run: the cards at
       min (100 C) and max (-40 C) in ``reports/cards.md``
   * - R3
     - ISR and NR fitted to a low-bias plateau count the current twice (80 % high at 0.3 V, tt)
     - high
     - IS and N first, then ISR, NR, RS and IKF only from a residual over 1 % and 1 nA
     - ``card_fit.test`` card-3.0 to card-4.1 (a single exponential gives no ISR), card-8.4 (the
       lecture's Dbreak card recovered); run: the six kit cards carry IS and N alone, each with
       its reason in ``reports/cards.md``
   * - R4
     - Vcc-relative tables share no axis over the corners, so [Pullup] end rows come from no run
       (typ and min)
     - high
     - Every corner swept on the table axis in the table's own frame (pad = Vcc - V)
     - ``r4_axis.test`` r4-1.2, r4-2.2, r4-2.3, ``pullup_sense.test`` pullup-1.2,
       ``vcc_relative_33.test`` v33-1.1, v33-1.2
   * - R5
     - Clamp current split by voltage is counted twice (min, pd2nw carries 0.53 uA at pad 1.95 V
       inside both clamp tables)
     - high
     - Off-state current split by clamp path over the whole axis
     - ``r5_clamp_sum.test`` r5-1.1, r5-1.2, r5-2.1, row ``iv_clamp_split``, fault
       ``clamp_split_by_voltage`` (``iv_playback``)
   * - R6
     - Unseen playback points land on the fine grid the sampler already fitted
     - high
     - Midpoints shifted by a quarter of the fine step, off every corner's grid
     - ``playback_points.test`` points-1.1, points-1.2, points-1.4, points-2.2
   * - R7
     - A bench figure with no row passes unbounded (a ``vt.worst_ratio`` of 1.4)
     - high
     - Every figure a bench prints is bound by a row
     - Run: the 16 figures of benches iv, rx and vt, each bound by one of the 16 rows
   * - R8
     - Thresholds at fractions of Vcc are never crossed on a terminated load (out18_4ma into
       100 ohm to Vcc/2 settles at 0.45 V and 1.35 V)
     - medium
     - Thresholds from the settled swing of the transistor waveform on each load (design review
       V3), and every load's swing at least 40 % of Vcc
     - ``vt_playback.test`` vtplay-1.1, vtplay-1.2, vtplay-2.2, ``vt_measure.test`` edge-1.2,
       swing-1.1
   * - R9
     - V-t points placed without a rule (100 uniform points lose 3.17 ps of slew at ff against a
       2 ps allowance)
     - medium
     - Greedy placement by crossing-time error, within 100 rows over the three corners
     - ``vt_points.test`` r9-1.1 to r9-1.3, greedy-2.1, greedy-2.2, ``waveform.test`` waveform-3.1
   * - R10
     - Fault copies miss the cache (about 63 kit starts and 33 extra minutes a fault on 2 cores)
     - medium
     - Every include outside ``$PDK_ROOT`` written into the deck text before hashing
     - ``pool.test`` pool-4.1, ``pool_flow.test`` flow-2.2 (one bench deck under two roots: one
       key; the cell patched: another)
   * - R11
     - Editing one corner re-runs the others (max vdd 1.95 V to 2.00 V changed every typ deck)
     - medium
     - Axis bound from the cell's own ``vmax``, and unseen points from the corner's fine grid
     - ``pool_flow.test`` flow-1.3 (max vdd 1.95 V to 1.90 V: one kit start, max's), ``cells.test``
       cells-8.1 to cells-8.6, ``playback_points.test`` points-1.0 to points-1.3
   * - R12
     - A fault listed against a row that cannot see it ([Pullup] and [Pulldown] swapped leaves
       ``iv_level_low`` clean)
     - medium
     - That fault listed against ``iv_playback`` alone
     - Fault ``pullup_pulldown_swapped`` (``iv_playback``)
   * - R13
     - Bench runs take over the flow's run folders (the vt bench's ``vt_rise_gnd`` and
       ``vt_load`` ids)
     - medium
     - Bench runs under ids of their own (``bench/BENCH/...``), sharing results through the key
     - ``pool_flow.test`` flow-2.1 (bench iv leaves every flow run folder unchanged)
   * - R14
     - The budget rested on an unmeasured start time (9.2 to 9.6 s of user time a kit load, and
       293.7 s wall time for 36 I-V starts on 8 cores)
     - medium
     - Budget measured as CI runs on two pinned cores, each run's seconds in the manifest
     - ``pool.test`` pool-6.1 (the manifest's columns); run: ``.ci/run`` under ``taskset -c 0,1``
       (its wall time is in the closing note of the landing)
   * - R15
     - A line crossing is decided by a few mV of level (out18_4ma, min, rising: [Pullup] raised
       3.0 % reads slew ratio 0.11, raised 3.2 % reads 3.07)
     - high
     - Loads well conditioned on the transistor side at every corner, by the rule of V1; a
       failing line is changed, never dropped (V2)
     - Row ``vt_conditioning``; ``vt_checks.test`` conditioned-1.1, conditioned-2.1 to
       conditioned-2.3; run: every load at every corner in ``reports/vt.md``
   * - R16
     - Listed figures printed below their true values fail an unchanged build (1.490 against
       1.490265)
     - medium
     - Listed figures written by the code that reads them (``newt-clamp pending``), rounded up,
       and worse only past 0.01
     - Rows ``vt_worse``, ``iv_worse``; ``listed.test`` listed-1.1, listed-4.1 to listed-4.3
   * - R17
     - A typ miss removes passing min and max columns that nothing lists (three edges at max,
       passing at 0.194, 0.478 and 0.233)
     - high
     - A typ miss listed at every corner, matched per corner, and stale rows counted (V6)
     - Rows ``vt_unlisted``, ``vt_stale``, ``iv_unlisted``, ``iv_stale``; ``listed.test``
       listed-4.4, listed-4.5, listed-4.7; ``bench.test`` bench-5.6, bench-5.7, bench-5.10
   * - R18
     - The 1 % end-point limit is tighter than the sampler's stop rule (out18_8ma, max, rising
       into 50 ohm to 1.95 V: end point moved 22.0 mV, 1.13 % of Vcc)
     - medium
     - Every I-V table of a driver holds a row at the nearest fine point to each fixture's DC
       intersection, both states, every corner; each waveform table's ends checked against the
       I-V tables' load line into its fixture (V4)
     - Row ``vt_end_points``, fault ``r_fixture_48`` (``vt_end_points``); ``vt_checks.test``
       load_point-1.1 to end_points-1.3, fixture_rows-1.1, fixture_rows-1.2; run: ``make`` fails
       when a row lies more than one fine step from an end's load-line point
   * - J1
     - A load the transistor side can't settle left every edge of that corner out with a pending
       row, so a driver could go unjudged with CI green
     - high
     - The judge stops on such a load again, naming it; the load is changed, never dropped
     - ``vt_playback.test`` (a transistor load that never crosses is an error naming it)
   * - J2
     - The recheck of a waveform compared points only: a slow edge's crossing could move 20 ps
       unseen, and a fast edge failed on 1 ps; and reltol holds for every later analysis, so a
       first pass after the option would be checked against itself
     - high
     - Waveform points may move 2 ps along the waveform, and the 20, 50 and 80 % crossings move at
       most max(0.5 %, 2 ps); the pool lints each deck: one ``option reltol=1e-4``, every table
       before it and its recheck after
     - ``pool.test`` pool-2.5 (1.9 ps passes, 2.1 ps fails, 8 ps on a 2 ns edge fails), pool-2.6
   * - J3
     - The bench's transistor run held the file's Vinl and Vinh and was driven by its Polarity, so
       a fault that changes only the file re-ran it
     - medium
     - The run holds nothing of the file: the input is swept low and high and mapped by the file's
       Polarity afterwards, and Vinl and Vinh are read on the fresh transfer
     - ``sweep_ramp.test`` ramp-3.1 (two files differing in Vinl, Vinh, Polarity and C_comp: one
       key), ramp-3.2
   * - J4
     - A one-point ``dc`` after a ramp in the same start reads a stale displacement current (kit
       diode at -1 V: -5.7e-9 A where a fresh start reads -1.2e-12 A)
     - high
     - Single points are ``op``
     - ``sweep_ramp.test`` ramp-1.1 (after a ramp: 1.6601e-12 A, fresh: 1.6601e-12 A)
   * - J5
     - The ramp's agreement with ``dc`` was measured once and guarded by nothing
     - medium
     - Every ramp is checked against operating points at its first, middle and last point, within
       a tenth of the allowance, or its run fails
     - ``sweep_ramp.test`` ramp-2.1, ramp-2.2; every ``iv`` and bench ``dc`` run
   * - N1
     - Under ``ngbehavior=hsa`` a ``dc`` sweep solves every point from a cold operating point, and
       at max each point of a 1.8 V driver needs gmin stepping (bidir18 low: 144 s, 7.3 s with
       ``ngbehavior=a``)
     - medium
     - Sweeps are ramps of the pad in a transient, a breakpoint on every point (8.5 s, currents
       within 0.0022 of the allowance of the ``dc`` sweep's)
     - J5's check on every run
   * - N2
     - Breakpoints in decimal milliseconds fell a rounding error off the transient's time and
       stopped a ramp ("timestep too small" at 1.85 s, in_pad typ)
     - medium
     - Index steps at binary fractions of a second (2^-10 s)
     - Every ``iv`` run
   * - N3
     - A ``dc`` sweep at reltol 1e-3 was 0.75 % off at one point (out18_4ma typ, high, pad
       2.9505 V) while its neighbours agreed to every digit
     - high
     - The convergence recheck fails such a run; the ramps meet it (worst 0.18 of its bound)
     - ``pool.test`` pool-2.1; the manifest's worst recheck of every run
   * - N4
     - ngspice 45 crashed on ``quit`` after a transient when the deck sets ``.option seed`` (exit
       139, its tables written), as signoff's header does
     - high
     - Decks end without ``quit``
     - Every bench run
   * - N5
     - ngspice's ``dc`` dropped the last point of a sweep it counted in floating point (0.9373125 V
       to 1.0873125 V by 37.5 mV gave 4 of 5)
     - medium
     - The stop is a quarter step past the last point
     - ``interp.test`` interp-1.0, interp-1.1
   * - V1
     - The conditioning rule as the plan words it (each shift within half the allowance) fails
       every smooth edge into 10 pF: on an RC tail the 80 % crossing moves 0.0513 tau for a 1 %
       move, 1.48 times half the slew's allowance; and a rule on the difference of the two shifts
       alone passes a tilted plateau that moves a crossing 150 ps both ways
     - high
     - Each threshold moved 1 % of the swing up and down: the larger shift of delay or slew is at
       most its whole allowance (an RC edge: 0.74), and the two shifts' sizes differ by at most
       half of it; the worse of the two is the figure ``conditioning``, bound at 1. A change of
       the plan's wording, made here and open to the plan's owner
     - Row ``vt_conditioning``; ``vt_checks.test`` conditioned-1.1 (RC, tau 500 ps),
       conditioned-2.1 (plateau 5 mV above a level), conditioned-2.2 (tilted plateau)
   * - V2
     - The line load of 500 ps into 2 pF met thresholds on its reflection steps; 50 ps into 10 pF
       holds but acts as an 11 pF lump, no line; lines of 100 ps to 500 ps ending in 100 ohm to
       Vcc/2 with 0 to 10 pF (and a 50 ohm snubber) met a step or a slow top at one corner or
       more, or did not settle in 10 ns (bidir18 typ falling, 500 ps into 2 pF and 100 ohm)
     - high
     - The line stays 50 ps into 10 pF, an LC ladder (20 sections, 50 ohm and 50 ps by
       construction); every line tried is reported with its worst conditioning; a line whose
       round trip is at least the drivers' own 20-80 % time into 50 ohm stands in
       ``signoff/pending`` (``unbuilt:vt:line_load``)
     - Run: ``reports/line_probe.md`` (``bin/line-probe``, 20 lines, 24 edges each);
       ``vt_playback.test`` vtplay-1.4 (the ladder's sections add up to 50 ohm and 50 ps)
   * - V3
     - Thresholds from each side's own levels pass a squeezed or lifted IBIS edge; a first
       crossing passes an edge that rings through a level and settles short of it; a miss scored
       by the time left in the window could read below 1
     - high
     - Both sides timed by the transistor waveform's settled levels; each crossing the last in
       the edge's direction; the window at least two allowances past each transistor crossing,
       checked. The locked rows ``vt_delay`` and ``vt_slew`` still say "each waveform's own
       settled levels": their words are the lock's to change
     - ``vt_checks.test`` times-1.1 to times-1.6; ``vt_playback.test`` vtplay-2.1b
   * - V4
     - The end-point check must compare each end with its own state, read the fixture from the
       file and read the tables as the playback does
     - high
     - First value against the starting state's load-line point, last against the final
       state's; R_fixture and V_fixture from the file, Vcc from its [Voltage Range], the tables
       through the playback's interpolation; rows at the intersections count toward the 100
     - ``vt_checks.test`` end_points-1.1 to end_points-1.3 (a rising table holding falling data
       fails); fault ``r_fixture_48``
   * - V5
     - A listed figure measured on a file that lacks the table can never count worse, and the
       I-V sampler's own figure is the build judging itself
     - high
     - The candidate file holds every edge and the I-V tables the sampler missed (at its limit);
       the benches play the listed items back from it against their fresh runs
     - ``bench.test`` bench-5.9, bench-5.10; fault ``waveform_shift_8ps`` (``vt_unlisted``)
   * - V6
     - "Stale" as present only keeps a left-out edge that now passes on the list for ever; read
       per corner, R17's passing max rows would be stale at once
     - medium
     - Stale: present in the file, or passing now at the corner that decides it (typ for an edge
       with no table, else its own). An I-V table is stale only when present: the sampler's target
       is half the allowance, so a playback figure under 1 does not say it would be kept. Items
       stay keyed by edge, not by table: the judge keeps or drops an edge's two tables together
     - ``listed.test`` listed-4.5, listed-4.7, listed-4.8
   * - V7
     - A 5 % tolerance on [Ramp] R_load passes 48 ohm, and R_fixture and V_fixture were not
       checked at all
     - high
     - R_load, each waveform table's R_fixture and this corner's V_fixture equal to the fresh
       runs' fixtures at 6 digits, counted as ``fixtures``; ramp_ratio keeps dV and dt
     - Row ``vt_fixtures``, fault ``ramp_r_load_25`` (``vt_fixtures``)
   * - V8
     - A worst taken over nothing could read as no figure, and a file with no edge at a corner
       printed ratios over zero items
     - high
     - Every worst of bench vt is picked over one item or more or the bench fails naming the
       figure; a file with no edge of any driver at the corner prints no delay, slew, end-point or
       conditioning figure, so those rows fail in signoff for want of a value, while C_comp,
       [Ramp], the fixtures and the lists still print (a bench that stopped there hid the faults
       ``c_comp_doubled`` and ``waveform_shift_8ps``, whose files hold no edge at a corner)
     - ``vt_checks.test`` worsts-1.1, worsts-1.2; the unit tests of waveform::model and
       waveform::ramp per corner: ``waveform_model.test``; the hand checks: ``kukd_hand.test``
       (Ku and Kd of bidir18 typ rising at 202.5 ps and 210.5 ps against a second computation,
       from ``tests/cases/bidir18_typ_rise.tcl``), ``ccomp.test`` hand-1.1 (C_comp of in_pad)
   * - V9
     - Judged loads lacked heavy terminations: bidir18 and out18_8ma fell late into 50 ohm to
       Vcc/2 and 150 ohm to ground
     - high
     - Loads r50, r150g, line300; bidir18 pre-driver V4c; out18_8ma pull-up V5e
     - Run: ``reports/vt_study.md``
   * - C1
     - Receiver crossover current lands in the clamp tables and cancels in their sum (in_pad
       draws 20.4 uA from the supply at pad 0.9 V, typ)
     - high
     - Each clamp table is its own path element's current, and the paths must sum to the pad
       current at every fine point
     - ``review_cases.test`` case1-1.1, case1-1.2, ``tables.test`` split-1.1 to split-1.4, row
       ``iv_clamp_split``
   * - C2
     - A trimmed V-t lead-in loses the pre-driver delay
     - high
     - t = 0 kept at the input edge, and only the deck's 10 ps still lead-in dropped (still to
       0.1 mV)
     - ``waveform.test`` waveform-2.1, waveform-2.2
   * - C3
     - Vinl and Vinh typed in by hand (a 0.9 V Vinh against in_pad's 0.907 V crossing at max)
     - high
     - Taken from the PAD-to-Y transfer at every corner, and refused in the cell header
     - ``cells.test`` cells-3.34, ``tables.test`` thresholds-1.1 to thresholds-1.3, rows
       ``rx_vinl``, ``rx_vinh``
   * - C4
     - No check of [Ramp]
     - high
     - Bench vt compares each edge's [Ramp] dV and dt with a fresh run into 50 ohm
     - ``bench.test`` bench-6.1, row ``vt_ramp``
   * - L1
     - The lock grew the rows ``iv_clamp_split``, ``rx_vinl`` and ``rx_vinh``
     - medium
     - ``signoff/newt_clamp.limits.toml`` is the locked copy, and ``.ci/run`` reads the accuracy
       rows from the spec files
     - Run: ``signoff lock``, and the accuracy rows ``.ci/run`` prints
   * - L2
     - The playback deck was under no test (its frame changed to ``V(pad)-V(vcc)``, or a
       Vcc-relative source tied to ground, passed)
     - high
     - One procedure writes the B source line, and each table returns through its own rail
     - ``playback_linear.test`` linear-1.2, linear-1.3, linear-2.1, ``interp.test`` interp-0.1,
       interp-1.2, interp-1.3, ``bench.test`` bench-5.0 to bench-5.3
   * - L3
     - The bench ignored signoff's corner (``.param vdd=1.00`` in the header, or [Voltage Range]
       typ 3.30, passed)
     - high
     - Corner taken from SIGNOFF_VDD, SIGNOFF_VDDIO, SIGNOFF_TEMP and the header, checked
       against the spec copy and the file's ranges
     - ``bench.test`` bench-1.1 to bench-1.8, bench-2.1 to bench-2.3, bench-5.4, bench-5.5
   * - L4
     - A [Pulldown] cut to -0.429..0.732 V passed
     - high
     - Every table must span -Vcc..2Vcc of the corner in its own frame
     - ``span.test`` span-1.1 to span-1.5
   * - L5
     - Vinl halved (0.41 V) and Vinh doubled (1.83 V) passed
     - high
     - Bench rx measures fresh trip levels, and the gaps must stay within 5 % of Vcc. in_pad's
       first receiver inverter is ratioed (nfet 5 um, pfet 1 um) because its high trip moved
       95 mV over the corners (5.9 % of Vcc at min)
     - Fault ``vinl_halved`` (``rx_vinl_gap``), ``rx.test`` trips-1.1 to trips-2.4, gaps-1.1,
       gaps-1.2, read-1.2, bisect-1.1 to bisect-1.3
   * - L6
     - out18_4ma made inverting with its Polarity line deleted passed, and misspelt header lines
       (``* IBIS: polarity``) read as comments
     - high
     - A comment that starts like a header line and does not parse is an error, Polarity is
       required, and bench iv drives each state by the file's Polarity
     - Fault ``polarity_flipped`` (``iv_level_low``), ``cells.test`` cells-6.1 to cells-6.5,
       ``drive.test`` levels-1.1, levels-1.2, ``ibis.test`` write-polarity-1
   * - L7
     - NA in 23 middle rows of [Pullup] I(min) was skipped silently
     - high
     - Bench iv counts the tables left out, and ``make`` fails on one that ``signoff/pending``
       does not name
     - Fault ``pullup_min_na`` (``iv_left_out``), ``span.test`` left-1.1 to left-1.4,
       ``listed.test`` listed-2.6, listed-4.4, listed-6.1, ``bench.test`` bench-5.10
   * - L8
     - The strength (5.519 mA at 0.4 V, typ) was judged by nothing
     - high
     - Bench iv measures the pulldown current at 0.4 V against the header's ``strength_ma``
     - Row ``iv_strength``, ``drive.test`` strength-1.2, ``bench.test`` bench-5.3
   * - L9
     - Tests passed on Tcl's own errors
     - low
     - The product fails with its own messages, and the tests match them
     - ``tables.test`` split-2.1, split-2.2, state-2.3, ``spec_second_reader.test`` second-2.4
   * - L10
     - Limits with no case just past them
     - low
     - Cases added just inside and just past each limit
     - ``bench.test`` bench-4.1 to bench-4.4, ``ibis.test`` names-1.1 to names-2.5,
       ``playback_points.test`` points-2.3, pads-1.1 to pads-1.4, ``r4_axis.test`` r4-3.1,
       r4-3.2, ``limits.test`` package-1.1 to package-1.3
   * - L11
     - Pending rows under keys of the wrong form or with reasons that did not hold
     - low
     - ``unbuilt:`` and ``blocked:`` keys for the project's own rows, and every reason checked
     - Run: ``signoff run`` reads ``signoff/pending``, and ``.ci/run`` fails on an accuracy row
       there
   * - L12
     - Two doc folders
     - low
     - One ``doc/`` folder, and ``reports/`` written by ``make reports`` alone
     - None
   * - L13
     - Every DC point at max (ff, -40 C) needs dynamic gmin stepping
     - medium
     - None. Under the kit's ``ngbehavior=hsa`` each point starts cold, and plain Newton loops on
       a node held low by an on nfet_01v8 of 1 um or wider. Nothing that loosens a tolerance is
       changed
     - None
   * - P1
     - bidir18's driver tables written without the clamp subtraction
     - high
     - [Pulldown] = I_low - I_off and [Pullup] = I_high - I_off, from runs of one frame and
       corner
     - ``tables.test`` model-3.1 to model-3.3, model-3.5, ``io_subtract.test`` io-1.1, io-1.2,
       io-2.1 to io-2.3, fault ``clamps_not_subtracted`` (``iv_playback``)
   * - P2
     - typ and min columns swapped when written
     - high
     - Each column written from its own corner's runs
     - Fault ``typ_min_swapped`` (``iv_playback``), ``tables.test`` model-1.3
   * - P3
     - out33_8ma's [Pullup] taken against vdd, not vddio (44 to 48 % off at V = 1.0 V, typ and
       min)
     - high
     - The cell on ``vddio``, with its axis -3.6..7.2 V and [Voltage Range] 3.30, 3.00 and
       3.60 V
     - ``vcc_relative_33.test`` v33-1.1, v33-1.2, ``tables.test`` model-3.4, ``r4_axis.test``
       r4-1.2
   * - P4
     - A [Pullup] run swept ground-relative
     - high
     - ``make ibis`` refuses bidir18's subtraction of runs of two frames
     - Fault ``pullup_ground_relative``, ``playback_linear.test`` linear-2.1
   * - P5
     - Bad cells (an enable the netlist lacks or leaves unconnected, a supply the spec lacks, two
       ``.subckt``)
     - high
     - ``runlist`` and ``ibis`` exit non-zero naming the file and line, and write nothing
     - ``cells.test`` cells-7.1 to cells-7.8, ``cli.test`` cli-2.1 to cli-2.8
   * - P6
     - A fixture run that does not settle in its window, runs the wrong way, or is garbled or
       short
     - high
     - The run's table refused with its name, and no table written from it
     - ``waveform.test`` waveform-2.3 to waveform-2.5
   * - P7
     - A waveform table over the IBIS 3.2 limit of 100 rows
     - high
     - A miss, never written, and the writer and reader refuse a 101st row
     - ``waveform.test`` waveform-3.1, ``ibis.test`` wrows-2, wrows-3
   * - P8
     - A crossing off the grid, in the last interval or never made, read wrong
     - high
     - Crossings interpolated, a missing one an error naming its waveform, and the worst picked
       in both orders
     - ``vt_measure.test`` at-1.1 to at-1.4, cross-1.1 to cross-2.3, ``vt_playback.test``
       vtplay-2.1b, vtplay-3.1
   * - P9
     - C_comp doubled
     - high
     - C_comp by AC at the pad, checked against a fresh AC run (in_pad, typ: 6.1633e-13 F by AC,
       6.1583e-13 F by a current step)
     - Fault ``c_comp_doubled`` (``vt_ccomp``), ``ccomp.test`` hand-1.1, table-2.1
   * - P10
     - Ku and Kd swapped
     - high
     - Ku(t) and Kd(t) solved from the two fixtures, and a near-singular system is an error
     - Fault ``ku_kd_swapped`` (``vt_delay``), ``kukd.test`` kukd-3.1, kukd-5.1, kukd-6.1,
       kukd-6.2
   * - P11
     - Fixtures exchanged
     - high
     - Playback on loads that were never fixtures (10 pF, 100 ohm to Vcc/2, a 50 ohm 500 ps line
       into 2 pF and 100 ohm to Vcc/2)
     - Fault ``fixtures_exchanged`` (``vt_delay``), rows ``vt_delay``, ``vt_slew``,
       ``vt_playback.test`` vtplay-2.1, vtplay-2.1b
   * - P12
     - An edge whose playback misses written into the file
     - high
     - The candidate file judged on the loads before writing, and a missed edge left out and
       listed in ``signoff/pending``
     - Rows ``vt_delay``, ``vt_slew``, ``vt_waveforms``, and ``make`` fails on a left-out edge
       that ``signoff/pending`` does not name
   * - W1
     - On 100 ohm and 200 ohm to Vcc/2 the 1.8 V outputs' edges came out 5 % to 18 % slow (slew
       ratio up to 3.62): the pad's edge, coupled through the output devices' gate-drain
       capacitance, moved a gate its last pre-driver stage (fan-out about 4) could not hold
     - high
     - out18_4ma and out18_8ma with a last stage for each output gate at a fan-out of 1/2 (the
       pre-drivers of ``doc/vt_method.rst``); every edge of both now in the file
     - Run: ``reports/vt_study.md`` (V0 against V1a: worst 2.797 and 3.620 against 0.392 and
       0.668), the gate spread in ``reports/vt.md``; ``gate_spread.test`` gate_spread-1.2,
       gate_spread-1.3 (worked by hand), gate_spread-3.1 (a weakened pre-driver spreads more)
   * - W2
     - bidir18 with stronger last stages (fan-out 1/2 and 1) stopped ngspice's transient
       ("timestep too small", typ), and out33_8ma at a fan-out of 1/2 made no progress at min;
       at a fan-out of 1 out33_8ma's worst ratio grew (2.475 to 3.657)
     - medium
     - Both keep their pre-drivers; their missed edges stay out of the file and listed in
       ``signoff/pending`` with their errors; every variant is reported
     - Run: ``reports/vt_study.md`` (V1b, V1c, V2b, V3)
   * - W3
     - Fixtures chosen by the judged loads would be fitted to them, not checked on them
     - high
     - A rule stated first (50 ohm to 0 and to Vcc of the corner, ``waveform::fixtures``), with
       its reason in ``doc/vt_method.rst``
     - ``waveform_model.test`` waveform_fixtures-1.1, waveform_fixtures-1.2
   * - T1
     - The two-buffer path had no figure: out18_8ma into in_pad through an RC line, IBIS against
       transistors (architecture part 7.6)
     - high
     - Bench ``path``: two lines of 20 sections (50 ohm and 500 ohm, 2 pF), both edges, both
       sides timed by the transistor side's levels at the receiver's pad; rows ``path_delay``,
       ``path_slew``, ``path_conditioning``
     - Fault ``path_typ_column`` (``path_delay``); ``path.test`` path-1.1 to path-5.2 (the line
       against the hand value of a distributed RC line, path-3.1); run: ``reports/path.md``
   * - K1
     - The third use case had no card: kit diodes by the local-exponential method, checked at
       unseen biases (architecture part 8)
     - high
     - ``bin/newt-clamp cards``: DC and C-V runs of each kit diode at in_pad's geometry, each
       corner; N from the mean N_eff of the plateau (to within 5 %), IS and N then the best single
       exponential over it; C-V points at or above FC * VJ left out; a card checked at unseen
       biases before it is written; bench ``card`` with rows ``card_current``, ``card_cj`` and
       ``card_count``
     - Faults ``card_neff_ln10``, ``card_without_tnom`` (``card_current``); ``card_runs.test``;
       ``card_fit.test`` card-8.x and card-9.x (the lecture's Dbreak card and the 1N4002 card
       recovered within 1 %); run: ``reports/cards.md``
   * - K2
     - With IS and N fitted by least squares over the plateau alone, N_eff only placed the
       plateau: N_eff taken with log10 for ln (a factor of 2.3 on every value) left every card the
       same, so the fault changed nothing
     - medium
     - The plateau's mean N_eff bounds N to within 5 % before the fit refines it
     - Fault ``card_neff_ln10`` (every card then misses: pd2nw typ 104 times its allowance)
   * - I1
     - The own reader was the only reader of the written file (architecture parts 3 and 9)
     - high
     - ecdtools 0.7.0 and eda-ibis-parser 0.1.1 in a venv, every number compared with the own
       reader's by keyword, model and column; each parser's misreading a named exception with a
       test that shows it still happens; a probe file in the writer's format with every scale
       letter and NA columns; bench ``ibis`` with rows ``ibis_parsed``, ``ibis_mismatches`` and
       ``ibis_roundtrip``
     - Faults ``ibis_na_as_zero``, ``ibis_mega_as_milli`` (``ibis_mismatches``);
       ``ibis_parsers.test``; run: ``reports/ibis.md``
