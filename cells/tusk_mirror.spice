.subckt tusk_mirror ca cb d dn a_n lp ln vhs vss

* adjustment pair gates
XM17 a_p a_n vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two small gates
XM18 a_p a_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two small gates
XM23 a_nn a_p vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds a_nn at vhs while ca re-arms under XM1
XM24 a_nn a_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds a_nn at ground against its input's step

* branch a, conducts while lp is below the buffer's threshold
XM1 pa a_nn ca vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little charge on re-arm
XM21 pa ln ca vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ re-arms early on the other edge
XM2 pa pa vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode
XM3 lp pa vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10x the diode, 200 uA into lp
XM4 na pa vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the diode, 40 uA
XM5 na na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small diode, fast node
XM6 ln na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x the diode, 160 uA against the latch wiring

* branch b, conducts while lp is above the buffer's threshold
XM7 pb a_p cb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches branch a
XM22 pb lp cb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches branch a
XM8 pb pb vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches branch a
XM9 ln pb vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches branch a
XM10 nb pb vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches branch a
XM11 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches branch a
XM12 lp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches branch a

* diode resets
* Each diode node is pulled to vhs by about 1 uA at all times. A diode left
* near threshold leaks through the barrier lowering of its outputs.
XM13 pa vss vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few uA at most
XM14 pb vss vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few uA at most
* While one branch conducts, the other diode is held at vhs. Otherwise the
* miller step of its output and the re-arm charge of its cascode drain fire it.
XM15 pb pa vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources the re-arm pulse
XM16 pa pb vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources the re-arm pulse
* The steering side that is off holds its pull-down diode at ground, so the
* re-arm charge of its branch cannot pull the latch node back.
XM19 na dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at vdd level
XM20 nb d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at vdd level

* A holder that turns off leaves its gate step and channel charge on a diode
* node that nothing holds below ground. A dummy on the same node, gated in
* the opposite phase with drain and source tied, takes part of it back.
XM25 nb dn nb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same gate area as XM20
XM26 na d na vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same gate area as XM19

.ends
