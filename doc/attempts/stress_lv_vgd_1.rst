stress_lv_vgd, attempt 1
========================

Row stress_lv_vgd, the largest gate-drain voltage of the 1.8 V devices over the edges of d, against 1.98 V.

The inverse of d was made four times wider (kept), which took the largest gate-drain figure from 2.016 to 2.006 V at ff_cold and 5.5 V (extracted core, 50 ps step).
