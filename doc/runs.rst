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

``make crossings`` runs the shortest bench of each block once at the crossings that the specification's ranges allow and the sign-off corners leave out, on the schematic: fs at -40 C with vdd 1.62 V (vhs 3.0 and 5.5 V), sf at -40 C with vdd 1.62 V and vhs 5.5 V, and ff at 125 C with vdd 1.62 V (vhs 3.0 and 5.5 V), where the width bench runs 30 mismatch samples, and ff at 125 C with vdd 1.98 V and vhs 5.5 V. The benches are headroom (bias), edge, stress, width, idle and pulse (channel) and walk (slice). The run of the first three, below, was made on the repaired core of this session, with the pull-down outputs at 160 uA, the latch NMOS at 1/0.5 and the 10 ps stress windows. The IP holds no resistors or capacitors of the kit, so there is no case of passives against transistors.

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

ff at 125 C with vdd 1.98 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing of fast devices at 125 C with vdd at its highest, 1.98 V, and vhs 5.5 V was added later as ``ff_hot_high_vdd``, with nominal devices only. Only this crossing was run (``make crossings CROSSINGS=ff_hot_high_vdd,ff_cold,125,1.98,5.5``, 88 s for the seven benches). The other three were not run again. The stress bench was also run on the extracted core there (``signoff sim signoff/tusk.toml stress --corner ff_cold --at temp=125 --at vhs=5.5``), since its rows belong to the extracted core. The bench opens each edge window from a settled state, as described in the datasheet's section Device stress.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 125 C, vdd 1.98 V, vhs 5.5 V
   * - walk, good slots of 8
     - 8
   * - rise time, ns
     - 12.27
   * - largest delay, ns
     - 6.71
   * - fall charge, pC
     - 4.19
   * - largest shifter delay, ns
     - 0.86
   * - smallest latch margin, V
     - 2.54
   * - width error, ns
     - 0.35
   * - peak of a 30 ns pulse, % of vhs
     - 99.8
   * - tail current, uA
     - 20.28 to 20.84
   * - idle current on vhs, output high and low, uA
     - 0.10 and 0.05
   * - largest 1.8 V device voltage on an edge, V
     - 2.024 (missed), extracted 2.013 (missed)
   * - largest 5 V device voltage on an edge, V
     - 5.703 (missed), extracted 5.699 (missed)
   * - largest 1.8 V device voltage, settled, V
     - 1.980, extracted 1.980
   * - largest 5 V gate voltage, settled, V
     - 5.507 (missed), extracted 5.530 (missed)
   * - armed steering drain, settled and peak, V
     - 1.780 and 2.011, extracted 1.780 and 1.923

Every row is met except the six stress rows of the edges and the settled row of the 5 V gates, which miss here as at the sign-off corners at 5.5 V. The armed steering drain settles at 1.780 V on either side, and the edges of d kick it to 2.011 V on the schematic (the fall, seen by XM5 of tusk_steer from drain to source) and to 1.923 V on the extracted core. In the settled run, each edge window's starting state agrees with the state just before the same edge within 1.2 mV on the schematic and 0.15 mV on the extracted core. The logs are build/runs/crossings.log and build/runs/ff_hot_high_vdd.stress_extracted.log of that run.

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

Edge time with wire resistance
------------------------------

The sign-off extraction is capacitance-only. ``make edge-rc`` writes a copy of the drawn core's configuration with ``parasitics = "rc"`` for every cell (build/runs/edge_rc/tusk_channel_rc.toml), so that tusk_channel and tusk_bias are extracted with the kit's wire resistance as well, and runs the edge bench with it at sf_hot and fs_hot and vhs 3.0 V with nominal devices. It then runs the same bench on the sign-off configuration (``signoff sim signoff/tusk_channel.toml edge``) at the same corners. The two runs take 45 s on two cores, and their figures are in build/runs/edge_rc/rc.log and c.log. The run below was made on the layout with single-cut via stacks on the output pair's sources (review of the drawn core, U2 and U3), before the pair was redrawn, and is to be made again on the redrawn layout.

.. list-table::
   :header-rows: 1

   * - figure
     - sf_hot, C
     - sf_hot, RC
     - change
     - fs_hot, C
     - fs_hot, RC
     - change
   * - rise time, ns
     - 19.21
     - 20.97
     - +9.2%
     - 17.42
     - 19.14
     - +9.9%
   * - fall time, ns
     - 14.49
     - 16.72
     - +15.3%
     - 15.99
     - 18.26
     - +14.2%
   * - delay, rising, ns
     - 13.39
     - 14.20
     - +6.1%
     - 12.81
     - 13.58
     - +6.0%
   * - delay, falling, ns
     - 12.48
     - 13.41
     - +7.4%
     - 13.58
     - 14.60
     - +7.5%
   * - shifter delay, rising, ns
     - 3.15
     - 3.21
     - +2.0%
     - 3.39
     - 3.47
     - +2.5%
   * - shifter delay, falling, ns
     - 3.29
     - 3.34
     - +1.5%
     - 3.59
     - 3.67
     - +2.2%
   * - latch margin, rising, V
     - 1.673
     - 1.686
     - +0.8%
     - 1.440
     - 1.438
     - -0.1%
   * - latch margin, falling, V
     - 1.267
     - 1.267
     - 0.0%
     - 1.513
     - 1.512
     - -0.1%
   * - charge from vhs during a fall, pC
     - 3.19
     - 3.20
     - +0.3%
     - 3.13
     - 3.16
     - +1.1%

With wire resistance the row-line edges are 9 to 15% slower and the delays 6 to 8% longer, and every edge row is still met with a wide margin (the worst rise is 20.97 ns against 60 ns). The change is larger than the 5% that the review of the drawn core (U4) asks for, so the capacitance-only figures of the datasheet are optimistic by that much on this layout. The shifter, which carries little current, moves by 2.5% at most.
