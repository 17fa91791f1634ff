stress_hv_vgs, attempt 1
========================

Row stress_hv_vgs, the largest gate-source voltage of the 5 V devices over the edges of d, against 5.5 V.

The sensed device of each predriver stack was moved to the rail side (kept), which took the sense nodes' largest gate voltage from 6.55 V to 5.54 to 5.60 V at 5.5 V (schematic) and left a step of 6.05 V on the stack node.
