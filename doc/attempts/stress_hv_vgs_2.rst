stress_hv_vgs, attempt 2
========================

Row stress_hv_vgs, the largest gate-source voltage of the 5 V devices over the edges of d, against 5.5 V.

Holders on a_n were added to both stack nodes (kept), which took that step from 6.05 to 5.70 V at ff_cold and 5.5 V (schematic).
