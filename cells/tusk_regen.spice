.subckt tusk_regen lp ln vhs vss

XM1 lp ln vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to the mirror outputs
XM2 lp ln vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to the mirror outputs
XM3 ln lp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to the mirror outputs
XM4 ln lp vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to the mirror outputs

.ends
