Recorded runs
=============

These runs are kept outside CI because they are control cases or extra corners. Each is a make target, and its results are recorded here as they came out, failures too. All figures are from the schematic unless a row says otherwise.

Start-up control
----------------

``make startup-control`` runs the startup bench with both reference currents of the bench's ibias mirrors held at 0, so that neither slice ever gets its bias. Every latch is seeded against its idle level, so every row line must stay wrong and the bench must fail. The run below was made on the core of this session, with the channel and bias extracted.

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

Crossings
---------

``make crossings`` runs the shortest bench of each block once at the crossings that the specification's ranges allow and the sign-off corners leave out, on the schematic: fs at -40 C with vdd 1.62 V (vhs 3.0 and 5.5 V), sf at -40 C with vdd 1.62 V and vhs 5.5 V, and ff at 125 C with vdd 1.62 V (vhs 3.0 and 5.5 V), where the width bench runs 30 mismatch samples. The benches are headroom (bias), edge, stress, width, idle and pulse (channel) and walk (slice). The run below was made on the repaired core of this session, with the pull-down outputs at 160 uA, the latch NMOS at 1/0.5 and the 10 ps stress windows. The IP holds no resistors or capacitors of the kit, so there is no case of passives against transistors.

.. list-table::
   :header-rows: 1

   * - figure
     - fs, -40 C
     - sf, -40 C, 5.5 V
     - ff, 125 C
   * - walk, good slots of 8
     - 8
     - 8
     - 8
   * - rise time at 3.0 V, ns
     - 13.43
     - (5.5 V only) 10.19
     - 17.32
   * - largest delay, ns
     - 8.33
     - 6.12
     - 9.68
   * - fall charge at 5.5 V, pC
     - 4.09
     - 4.06
     - 4.20
   * - largest shifter delay, ns
     - 1.47
     - 1.37
     - 1.23
   * - smallest latch margin, V
     - 1.44
     - 2.42
     - 1.36
   * - largest width error, ns
     - 0.16
     - 0.23
     - 0.33 (30 samples)
   * - peak of a 30 ns pulse, % of vhs
     - 99.6
     - 100.0
     - 98.3
   * - tail current, uA
     - 20.04 to 20.12
     - 20.17
     - 19.96 to 20.29
   * - largest 5 V device voltage at 5.5 V, V
     - 5.74 (missed)
     - 5.73 (missed)
     - 5.70 (missed)

Every row is met at every crossing except the three rows of the 5 V devices' stress, which are missed at 5.5 V at the crossings as at the sign-off corners, for the reasons given in the open-items list. The 1.8 V stress rows are met at all three crossings, because vdd is 1.62 V there. Idle current on vhs stays under 0.1 uA. The log is build/runs/crossings.log of that run.

Shifter with drawn wiring
-------------------------

``make shifter-wire`` runs the shifter (steer, mirror, latch and the buffer's input stage) with 20 fF more on each latch node at sf_hot and 3.0 V, on the schematic. On the core of this session (pull-down outputs at 160 uA, latch NMOS at 1/0.5, the wider inverse of d) the shifter delay is 1.71 ns on the rise and 1.61 ns on the fall, and lp settles 1.70 V above and 1.29 V below the buffer's threshold of 1.29 V. Before the repair of the hand-over, the same case took 13.5 ns on the rise (review of the typical slice).

Edge time against high-side supply
----------------------------------

``make edge-sweep`` runs the edge bench of the extracted core at vhs 3.0, 3.5, 4.0, 4.5, 5.0 and 5.5 V at tt, sf_hot and fs_hot, with nominal devices (``signoff sim -j 2 --out build/runs/edge_sweep --corner tt,sf_hot,fs_hot --at vhs=3.0,3.5,4.0,4.5,5.0,5.5 --samples 0 signoff/tusk.toml edge``). Both edges are taken at all three corners, sf_hot being the worst for the rise and fs_hot for the fall. scripts/plot_edge_sweep.py reads the run's table of values and draws doc/edge_vhs.png, and it stops when a corner or a supply is missing or when a run did not simulate the extracted channel. The 18 runs take about 30 s on two cores. Times are 10 to 90% at the row line, in ns.

.. list-table::
   :header-rows: 1

   * - vhs, V
     - rise, tt
     - fall, tt
     - rise, sf_hot
     - fall, sf_hot
     - rise, fs_hot
     - fall, fs_hot
   * - 3.0
     - 15.92
     - 12.66
     - 19.21
     - 14.49
     - 17.42
     - 15.99
   * - 3.5
     - 14.12
     - 11.72
     - 16.92
     - 13.45
     - 15.67
     - 14.55
   * - 4.0
     - 12.97
     - 11.11
     - 15.40
     - 12.72
     - 14.48
     - 13.59
   * - 4.5
     - 12.17
     - 10.68
     - 14.32
     - 12.21
     - 13.60
     - 12.93
   * - 5.0
     - 11.58
     - 10.38
     - 13.51
     - 11.83
     - 12.93
     - 12.43
   * - 5.5
     - 11.13
     - 10.14
     - 12.88
     - 11.53
     - 12.40
     - 12.06

Every point meets the 60 ns limit and the 40 ns stretch. The rise is the slower edge at every point, by between 0.3 ns (fs_hot, 5.5 V) and 4.7 ns (sf_hot, 3.0 V). The worst rise and fall, at 3.0 V, are the figures of the rise_time and fall_time rows.
