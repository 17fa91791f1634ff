Recorded runs
=============

These runs are kept outside CI because they are control cases or extra corners. Each is a make target, and its results are recorded here as they came out, failures too. All figures are from the schematic unless a row says otherwise.

Start-up control
----------------

``make startup-control`` runs the startup bench with both reference currents of the bench's ibias mirrors held at 0, so that neither slice ever gets its bias. Every latch is seeded against its idle level, so every row line must stay wrong and the bench must fail.

.. list-table::
   :header-rows: 1

   * - corner
     - good outputs of 8
   * - tt
     - 0
   * - ss_cold
     - 0
   * - ff_cold
     - 0
   * - sf_hot
     - 0
   * - fs_hot
     - 0

With the bias present the same bench gives 8 of 8 at every corner (startup row of the sign-off run). The recovery of a wrongly powered-up latch is therefore the work of the armed branch, and the bench would see it missing.
