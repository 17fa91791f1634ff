stress_hv_vds, attempt 3
========================

Row stress_hv_vds, the largest drain-source voltage of the 5 V devices over the edges of d, against 5.5 V.

XM1 and XM7 of tusk_mirror were narrowed to 0.42 um, which took a_nn's lift from 5.80 to 5.64 V (schematic), and were dropped for a 4/2 a_nn inverter (kept) that holds a_nn within 0.05 V of its rails.
