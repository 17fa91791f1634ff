stress_hv_vgd, attempt 1
========================

Row stress_hv_vgd, the largest gate-drain voltage of the 5 V devices over the edges of d, against 5.5 V.

A dummy of each holder on its pull-down diode node (kept) took nb from -0.24 to -0.20 V at ff_cold and 5.5 V (extracted core), with the largest 5 V figure at 5.82 V.
