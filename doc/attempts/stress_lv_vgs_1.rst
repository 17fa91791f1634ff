stress_lv_vgs, attempt 1
========================

Row stress_lv_vgs, the largest gate-source voltage of the 1.8 V devices over the edges of d, against 1.98 V.

The inverse of d was made four times wider (kept), which took the largest gate-source figure from 2.018 to 2.007 V at ff_cold and 5.5 V (extracted core, 50 ps step).
