V-t method
==========

Fixtures
--------

Rule: every driver, at every corner, is characterised into two fixtures, R_fixture = 50 ohm to
V_fixture = 0 and R_fixture = 50 ohm to V_fixture = Vcc of the corner (``waveform::fixtures``).
The rule is the file's convention of IBIS 3.2 for [Rising Waveform] and [Falling Waveform] and
the R_load of [Ramp] (architecture part 7.1 and 7.4), and it was fixed before any judged load was
played back. Its reason in the architecture's terms: each fixture pulls against one of the two
states, so at every time of an edge one fixture holds the pad near a rail while the other lets it
swing, and the two fixture equations of part 7.3 stay far from singular (their currents differ),
which is what parts Ku from Kd. The judged loads (part 7.5) are never fixtures, so a rule chosen
by them would be fitted, not checked. ``tests/waveform_model.test`` holds the rule's fixtures for
each cell and corner against the tables the file names.

Loads
-----

The IBIS driver built from the file is played back, and the transistor netlist run, on eight loads
that are never fixtures. Each is checked well conditioned on the transistor side at every corner
(design review R15, V1). Every load but r50 and line300 keeps a swing of at least 40 % of Vcc at
every corner (design review R8). Those two end in 50 ohm to Vcc/2 and have no swing floor, because
the requirement names no limit on the loads, and a 4 mA driver swings only 30 to 38 % of Vcc there.

.. list-table::
   :header-rows: 1

   * - load
     - circuit
   * - c10p
     - 10 pF to ground
   * - r100
     - 100 ohm to Vcc/2
   * - tline
     - a 50 ohm line of 50 ps, 20 LC sections, into 10 pF, read at its far end (design review V2;
       ``reports/line_probe.md`` gives every line tried)
   * - r200
     - 200 ohm to Vcc/2
   * - r1k
     - 1 kohm in parallel with 1 pF to ground
   * - r50
     - 50 ohm to Vcc/2
   * - r150g
     - 150 ohm to ground
   * - line300
     - a matched 50 ohm line of 300 ps, 150 LC sections, ending in 50 ohm to Vcc/2, read at its
       far end

Gate spread
-----------

The two-fixture method assumes that the output devices' gates move the same way whatever the pad
drives, so that Ku(t) and Kd(t) from the fixtures hold on every load. The gate spread measures
how far that fails: for each output gate (the header's ``pullup_gate`` and ``pulldown_gate``), the
spread of its crossing of Vcc/2 over the two fixtures and the eight loads, in ps, per cell, corner
and pad edge (``waveform::gate_spread``, the table "Gate spread" of ``reports/vt.md``).

Pre-drivers
-----------

On a resistive load near mid-supply the pad crosses Vcc/2 with both output devices partly on,
and its edge couples through their gate-drain capacitance back onto the gates. A pre-driver too
weak to hold its gate lets the gate follow the pad, so the output devices' drive on that load
differs from their drive into either fixture, and Ku(t), Kd(t) from the fixtures no longer hold:
the model's edge comes out slow (the misses of ``reports/vt.md`` before this study, all on 100 ohm
and 200 ohm to Vcc/2). An output pad's pre-driver is sized against that: its last stage holds the
gate with a low output resistance rather than at the fan-out of about 4 that a logic chain uses
for least delay.

out18_4ma (landed, variant V1a of ``reports/vt_study.md``) and out18_8ma (V1a with a narrower
pull-up, V5e, below): two shared inverters tapering by 4 (the least-delay taper of a chain), then
a last stage for each output gate, each twice as wide as the gate it drives (a fan-out of 1/2). The pull-up and pull-down gates carry
loads 4:1 apart (60 um of pfet against 16 um of nfet in out18_4ma), so each gets a stage of its
own; both hang on one node, so they switch together and the pad passes mid-supply without the
step that break-before-make timing would put at the 50 % level of a load terminated there.

bidir18 and out33_8ma keep their pre-drivers (variant V0). bidir18's pull-up and pull-down gates
come from the enable's NAND and NOR through chains of their own, and on a falling edge its
pull-up gate crosses Vcc/2 25 to 31 ps after the pull-down gate, moved by the pad's load. Every
bidir18 pre-driver that holds the gates harder stopped ngspice's transient with "timestep too
small", 340 to 510 ps into the run: split last stages at a fan-out of 1/2 (V1b) and of 1 (V2b),
and out18_4ma's pre-driver with NAND(A, EN) and NOR(A, not EN) as the last stages on one node
(V4b, V4c, V4d). V4c at max stops where a clamp diode turns on as the short line's reflection
pulls the pad below ground, and the same recheck cut at 450 ps runs through without the clamp
diodes or without the short line's two loads. Gear stopped V4c at max in the recheck at reltol
1e-4, the trapezoidal rule at typ, and a gmin of up to 1e-10 S did not hold it. V4c's gates cross
Vcc/2 within 1.2 ps of each other over the fixtures and loads at typ and min (its runs
bidir18/typ/vt and bidir18/min/vt), against 8.0 ps for V0. out33_8ma at a fan-out of 1/2 (V1c)
was not judged (its run at min made no progress), and at a fan-out of 1 (V3) its gate spread fell
but its worst ratio did not: its partly-on 5 V devices' currents do not scale as the fully-on
tables do. A variant lands only where its worst ratio over every load and corner is the lowest;
the edges that miss stay left out of the file and listed in ``signoff/pending`` with their
measured errors.

Pull-up width
-------------

An Output model's C_comp is the mean of the pad's small-signal capacitance in its low and high
states. In the high state the on pfet, in its linear region, holds its channel capacitance at the
pad, and that capacitance leaves the pad as the pfet turns off. On a falling edge into a light
load the pad therefore carries less capacitance than C_comp, and the model's edge comes late.
out18_8ma's pull-up pfet is 90 um wide rather than twice out18_4ma's 60 um (V5e): at ss its high
and low states' capacitances were 135 fF and 76 fF at 120 um, and are 112 fF and 66 fF at 90 um
(run out18_8ma/min/iv, tables ccomp_high and ccomp_low, at 100 MHz).
Its pulldown, and so its strength, is unchanged.
