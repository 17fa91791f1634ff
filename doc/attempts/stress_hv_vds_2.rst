stress_hv_vds, attempt 2
========================

Row stress_hv_vds, the largest drain-source voltage of the 5 V devices over the edges of d, against 5.5 V.

The latch NMOS were made 1/0.5 (kept), which took ln to -0.04 V on the extracted core and the largest drain-source figure from 5.82 to 5.65 V with the nb changes.
