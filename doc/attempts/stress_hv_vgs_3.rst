stress_hv_vgs, attempt 3
========================

Row stress_hv_vgs, the largest gate-source voltage of the 5 V devices over the edges of d, against 5.5 V.

Holders gated by the opposite output gate held the stack node at 5.71 V, but raised the fall charge at tt and 5.5 V from 3.8 to 5.3 pC, so they were dropped.
