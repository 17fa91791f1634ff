stress_lv_vgd, attempt 3
========================

Row stress_lv_vgd, the largest gate-drain voltage of the 1.8 V devices over the edges of d, against 1.98 V.

The wiring of d and dn was moved apart, which took it from 2.006 to 2.004 V, and it was dropped.
