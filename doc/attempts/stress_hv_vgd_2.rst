stress_hv_vgd, attempt 2
========================

Row stress_hv_vgd, the largest gate-drain voltage of the 5 V devices over the edges of d, against 5.5 V.

The latch node tracks were moved beside d and dn, which kept nb at -0.09 V and the largest 5 V figure at 5.66 V, but raised the largest 1.8 V figure from 2.02 to 2.08 V, so it was dropped.
