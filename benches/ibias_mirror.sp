* bench current source: PMOS mirror on the bench supply, reference sunk at ref
.subckt ibias_mirror ref ibias vsupply
XMref ref ref vsupply vsupply sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout ibias ref vsupply vsupply sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
