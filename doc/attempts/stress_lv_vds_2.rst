stress_lv_vds, attempt 2
========================

Row stress_lv_vds, the largest drain-source voltage of the 1.8 V devices over the edges of d, against 1.98 V.

The inverse of d was made eight times wider, which left it at 2.013 V, then set by dn ringing below ground, and added 183 um2 and a metal3 piece under minimum area, so it was dropped.
