.subckt tusk_bias ibias nbias vdd vss

* reference
XM1 drain nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a tail, long for matching
XM2 ibias ncas drain vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, small gate-source drop
* The tail gates are fed through an always-on device so that ibias and nbias stay separate nets.
* It also filters the kickback of the four tails.
XM3 nbias vdd ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries no current, minimum width

* cascode gate
XM4 load nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter of the reference, 2.5 uA
XM5 load load vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low drop at 1.62 V
XM6 ncas load vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies 2.5 uA into the diode
XM7 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, puts the reference drain near 0.35 V

.ends
