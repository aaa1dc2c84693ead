* bidir18: 1.8 V I/O: out18_4ma's output stage with an enable, in_pad's clamps and receiver.
* ibis: Model_type = I/O
* ibis: supply = vdd
* ibis: vmax = 1.95
* ibis: pad = PAD
* ibis: input = A
* ibis: polarity = Non-Inverting
* ibis: strength_ma = 4
* ibis: vmeas = 0.9
* ibis: cref = 10e-12
* ibis: rref = 1e6
* ibis: vref = 0
* ibis: pullup_gate = gp
* ibis: pulldown_gate = gn
* ibis: enable = EN
* ibis: enable_sense = Active-High
* ibis: receiver_out = Y
* ibis: gnd_clamp = rgnd
* ibis: power_clamp = rpwr
*
* The pad reaches the cell through two series resistors of the cell's own (metal 1, 5 um x 200 um,
* about 5 ohm each), one to the ground side and one to the supply side, as output pads ballast each
* driver device on its own. Behind rgnd: the ground clamp diode and the output nfet's drain; behind
* rpwr: the power clamp diode and the output pfet's drain. So each clamp path element carries all
* the current that side takes in the off state (diode, drain junction, off-state leakage), the two
* add up to the pad current, and the receiver's gate sits on PAD itself. rgnd and rpwr have PAD as
* their first node: their current is the path's current into the cell, IBIS sign.
* Clamps: kit diodes placed with rs_int=0, as in in_pad (architecture parts 2 and 11).
.subckt bidir18 A EN PAD Y VDD VSS
rgnd PAD ng sky130_fd_pr__res_generic_m1 w=5 l=200
xdg VSS ng sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80 rs_int=0
rpwr PAD np sky130_fd_pr__res_generic_m1 w=5 l=200
xdp np VDD sky130_fd_pr__diode_pd2nw_05v5 area=400 perim=80 rs_int=0
* Enable: EN high drives the pad. The pfet's gate is NAND(A, EN) and the nfet's NOR(A, not EN),
* each through two inverters of pre-driver, so EN low holds both output devices off.
xne enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpe enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
* NAND(A, EN) -> pa
xna1 pa A na VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
xna2 na EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
xpa1 pa A VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
xpa2 pa EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
* NOR(A, enb) -> nb
xnb1 nb A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb2 nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpb1 nb A pb VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
xpb2 pb enb VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
* Pre-drivers: two inverters each, about 3x and 9x.
xn2p pa2 pa VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp2p pa2 pa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn3p gp pa2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
xp3p gp pa2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15
xn2n nb2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xp2n nb2 nb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn3n gn nb2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
xp3n gn nb2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15
* Output stage, as out18_4ma's (drain junctions given, 0.29 um of diffusion past the gate).
xno ng gn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo np gp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* Receiver: PAD -> inverter -> inverter -> Y, as in_pad's (the first inverter ratioed, nfet 5 um to
* pfet 1 um, so its trip levels over the corners lie within 5 % of Vcc of each other).
xn1 yb PAD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1 yb PAD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 Y yb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 Y yb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends bidir18
