stress_hv_vds, attempt 1
========================

Row stress_hv_vds, the largest drain-source voltage of the 5 V devices over the edges of d, against 5.5 V.

The latch NMOS were shortened from 0.42/4 to 0.42/1, which took ln from -0.21 to -0.13 V at ff_cold and 5.5 V (schematic).
