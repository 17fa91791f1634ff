stress_lv_vds, attempt 3
========================

Row stress_lv_vds, the largest drain-source voltage of the 1.8 V devices over the edges of d, against 1.98 V.

The wiring of d and dn was moved apart, which took it from 2.013 to 2.014 V (from 2.021 to 2.018 V with a 10 ps step), and it was dropped.
