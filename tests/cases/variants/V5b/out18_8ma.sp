* out18_8ma: 1.8 V push-pull output, at least 8 mA pulldown at 0.4 V (typ).
* ibis: Model_type = Output
* ibis: supply = vdd
* ibis: vmax = 1.95
* ibis: pad = PAD
* ibis: input = A
* ibis: polarity = Non-Inverting
* ibis: strength_ma = 8
* ibis: vmeas = 0.9
* ibis: cref = 10e-12
* ibis: rref = 1e6
* ibis: vref = 0
* ibis: pullup_gate = gp
* ibis: pulldown_gate = gn
*
* out18_4ma at twice the strength: the output pair and each last pre-driver stage twice as wide,
* the shared inverters ahead tapering by 4, the poly series resistor twice as wide (about 5 ohm),
* so the stage's share of the pad voltage stays as in out18_4ma. Drain junctions given (0.29 um
* of diffusion past the gate).
.subckt out18_8ma A PAD VDD VSS
xn1 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
xp1 n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15
xn2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=0.15
xp2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.15
xn3n gn n2 VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15
xp3n gn n2 VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=0.15
xn3p gp n2 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15
xp3p gp n2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15
xno po gn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpo po gp VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xro po PAD sky130_fd_pr__res_generic_po w=20 l=2
.ends out18_8ma
