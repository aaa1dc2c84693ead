Second review of the plan: cases that held
==========================================

The second review of the plan found four cases by reading the plan and the specification. Each
was checked with the shortest run that shows it where its part is built; where it is not built
yet, its rule stands in the pending row of that part (``signoff/pending``). Figures name their run.

Case 1: receiver crossover current in the clamp tables
------------------------------------------------------

Held for the plan. The plan split the off-state current by the two rails' currents. In_pad's
receiver draws 27.2 uA from VDD to VSS with the pad at 0.9 V at typ (tt, 1.80 V, 25 C), none of
it through the pad, so a rail split would write about +27 uA into [GND Clamp] and -27 uA into
[POWER Clamp]; summed, the two cancel and the playback of the sum can't see it.

Fixed. The cell names its clamp path elements (``* ibis: gnd_clamp = rgnd``, ``power_clamp =
rpwr``), each table is that element's current, and every fine point checks that the two add up to
the pad current (1 % or 1 nA). The row ``iv_clamp_split`` in ``signoff/newt_clamp.toml`` plays
back each clamp table alone against its own path at every corner. The run:
``tests/review_cases.test`` (case1-1.1 and case1-1.2: the supply current over 10 uA, each clamp
path under 1 nA at 0.9 V). bidir18 takes the same rule when it is built.

Since the review of the first landing, in_pad's first receiver inverter is ratioed (nfet 5 um,
pfet 1 um; see case 3): the same run now reads 20.4 uA from the supply at pad 0.9 V (typ), and
the case holds as before. The row ``iv_clamp_split`` compares each clamp table's current on its
own rail in the playback deck with its path's current.

Case 2: a trimmed V-t lead-in loses the pre-driver delay
--------------------------------------------------------

Not built yet (V-t waveforms). Rule, in the pending row ``unbuilt:vt:waveforms``: t = 0 stays at
the input edge in every rising and falling table and time is never shifted; a flat lead-in costs
two rows, and playback adds no time offset that is not in the .ibs file.

Case 3: Vinl and Vinh typed in by hand
--------------------------------------

Held for the plan. In_pad's receiver output Y crosses half its swing at pad 0.818 V at min (ss,
1.60 V, 100 C), 0.872 V at typ and 0.907 V at max (ff, 1.95 V, -40 C), runs
``in_pad/{min,typ,max}/iv_off_gnd``. A typed Vinh of 0.9 V would be read high by an IBIS
simulator where the transistor receiver still reads low at max.

Fixed. The cell header may not give Vinl or Vinh (``lib/newt/cells.tcl`` refuses them); they are
taken from the PAD-to-Y transfer of the same runs: at each corner the last pad voltage from 0 V
at which Y is within 10 % of VSS and the first from which it stays within 10 % of Vcc; the file
takes the least Vinl and the greatest Vinh over the corners. The bench ``rx`` runs the netlist
fresh at every corner with the pad at the written Vinl and Vinh (rows ``rx_vinl``, ``rx_vinh``).

The review of the first landing added the other way: bench ``rx`` also measures this corner's trip
levels on a fresh DC transfer, and the written Vinl may lie no further below the low trip, nor
Vinh above the high trip, than 5 % of Vcc (rows ``rx_vinl_gap``, ``rx_vinh_gap``). With the
receiver above, the high trip moved 95 mV over the corners, 5.9 % of Vcc at min, so in_pad's first
inverter is now ratioed (nfet 5 um, pfet 1 um) and its trip sits near the nfet's threshold: Y
crosses half its swing at 0.686 V at min, 0.722 V at typ and 0.713 V at max (the same runs, after
the change), and the file holds Vinl 0.682 V and Vinh 0.726 V.

Case 4: no check of [Ramp]
--------------------------

Not built yet ([Ramp] comes with the V-t waveforms). Rule, in the pending row ``unbuilt:vt:ramp``:
the vt bench measures the 20-80 % voltage change and time into 50 ohm from a fresh transistor run
for each edge and compares both with the [Ramp] values read from the written file, tightly
enough to catch a factor of 1.67 or swapped edges.
