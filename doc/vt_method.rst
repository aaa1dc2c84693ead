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

out18_4ma and out18_8ma (landed, variant V1a of ``reports/vt_study.md``): two shared inverters
tapering by 4 (the least-delay taper of a chain), then a last stage for each output gate, each
twice as wide as the gate it drives (a fan-out of 1/2). The pull-up and pull-down gates carry
loads 4:1 apart (60 um of pfet against 16 um of nfet in out18_4ma), so each gets a stage of its
own; both hang on one node, so they switch together and the pad passes mid-supply without the
step that break-before-make timing would put at the 50 % level of a load terminated there. The
output devices are unchanged, so the I-V tables, the strength and the levels are those of before.

bidir18 and out33_8ma keep their pre-drivers (variant V0). bidir18's pull-up and pull-down gates
come from the enable's NAND and NOR through chains of their own; its last stages at a fan-out of
1/2 (V1b) and of 1 (V2b) each stopped ngspice's transient ("timestep too small", node
x_rise_gnd.enb and x_rise_gnd.gp, typ). out33_8ma at a fan-out of 1/2 (V1c) was not judged (its
run at min made no progress), and at a fan-out of 1 (V3) its worst ratio grew from 2.475 to 3.657
though its gate spread fell from 27.2 ps to 10.0 ps: its miss is not the pre-driver alone, as
its partly-on 5 V devices' currents do not scale as the fully-on tables do. A variant lands only
where its worst ratio over every load and corner is the lowest; their edges that miss stay left
out of the file and listed in ``signoff/pending`` with their measured errors.
