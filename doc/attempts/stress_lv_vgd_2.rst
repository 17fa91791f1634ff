stress_lv_vgd, attempt 2
========================

Row stress_lv_vgd, the largest gate-drain voltage of the 1.8 V devices over the edges of d, against 1.98 V.

The inverse of d was made eight times wider, which took it from 2.006 to 1.999 V but added 183 um2 and a metal3 piece under minimum area, so it was dropped.
