.subckt tusk_regen lp ln vhs vss

* The NMOS hold the low node through the gate kick of the 20 um mirror
* outputs. A flip starts at the high node, held only by the long PMOS.
XM1 lp ln vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, holds lp low
XM2 lp ln vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to the mirror outputs
XM3 ln lp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, holds ln low
XM4 ln lp vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, loses to the mirror outputs

.ends
