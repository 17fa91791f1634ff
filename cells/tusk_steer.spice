.subckt tusk_steer d dn ca cb nbias vdd vss

* local inverse of d
XM1 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds dn at vdd while the rise of d couples in
XM2 dn d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds dn at ground while the fall of d couples in

XM3 common nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two bias fingers, 20 uA

* steering pair
XM4 sa d common vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate step kicks the drain
XM5 sb dn common vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the other side

* cascodes
XM6 ca vdd sa vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source near 0.4 V at ss cold
XM7 cb vdd sb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the other side

.ends
