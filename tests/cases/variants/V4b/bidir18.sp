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
* Pre-driver: two shared inverters from A tapering by 4, then a last stage for each output gate,
* each twice as wide as the gate it drives (a fan-out of 1/2), as in out18_4ma: NAND(a2, EN) for the
* pfet's gate and NOR(a2, not EN) for the nfet's, so EN low holds both output devices off. Both
* last stages hang on a2, so the gates switch together and the pad's edge barely moves them.
xna1 a1 A VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
xpa1 a1 A VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15
xna2 a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15
xpa2 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15
* the enable, buffered: enb drives the NOR, enp the NAND
xne enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
xpe enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
xnf enp enb VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15
xpf enp enb VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15
* NAND(a2, enp) -> gp
xnp1 gp a2 sp VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15
xnp2 sp enp VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15
xpp1 gp a2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15
xpp2 gp enp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15
* NOR(a2, enb) -> gn
xnn1 gn a2 VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15
xnn2 gn enb VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15
xpn1 gn a2 sn VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15
xpn2 sn enb VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15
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
