stress_hv_vgd, attempt 3
========================

Row stress_hv_vgd, the largest gate-drain voltage of the 5 V devices over the edges of d, against 5.5 V.

nb was given the top track with a vss track between dn and the diode tracks (kept), which took nb to -0.07 V and the gate-drain figure of XM10 from 5.73 to 5.57 V (extracted core).
