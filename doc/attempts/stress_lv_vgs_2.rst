stress_lv_vgs, attempt 2
========================

Row stress_lv_vgs, the largest gate-source voltage of the 1.8 V devices over the edges of d, against 1.98 V.

The inverse of d was made eight times wider, which took it from 2.007 to 2.000 V but added 183 um2 and a metal3 piece under minimum area, so it was dropped.
