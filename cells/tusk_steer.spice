.subckt tusk_steer d dn ca cb nbias vdd vss

* local inverse of d
XM1 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives one gate
XM2 dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate

XM3 common nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two bias fingers, 20 uA

* steering pair
XM4 sa d common vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate step kicks the drain
XM5 sb dn common vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the other side

* cascodes
XM6 ca vdd sa vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source near 0.4 V at ss cold
XM7 cb vdd sb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the other side

.ends
