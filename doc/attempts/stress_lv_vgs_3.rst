stress_lv_vgs, attempt 3
========================

Row stress_lv_vgs, the largest gate-source voltage of the 1.8 V devices over the edges of d, against 1.98 V.

The wiring of d and dn was moved apart, which took it from 2.007 to 2.005 V, and it was dropped.
