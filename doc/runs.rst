Recorded runs
=============

These runs are kept outside CI because they are control cases or extra corners. Each is a make target, and its results are recorded here as they came out, failures too. All figures are from the schematic unless a row says otherwise.

Start-up control
----------------

``make startup-control`` runs the startup bench with both reference currents of the bench's ibias mirrors held at 0, so that neither slice ever gets its bias. Every latch is seeded against its idle level, so every row line must stay wrong and the bench must fail. The run below was made on the core with the ratioed gate sensing and the redrawn output pair, with the channel and bias extracted.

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

``make crossings`` runs the shortest bench of each block once at the crossings that the specification's ranges allow and the sign-off corners leave out, on the schematic: fs at -40 C with vdd 1.62 V (vhs 3.0 and 5.5 V), sf at -40 C with vdd 1.62 V and vhs 5.5 V, ff at 125 C with vdd 1.62 V (vhs 3.0 and 5.5 V), where the width bench runs 30 mismatch samples, and ff at 125 C with vdd 1.98 V and vhs 5.5 V. The benches are headroom (bias), edge, stress, width, idle and pulse (channel) and walk (slice). The run below was made on the core with the ratioed gate sensing and the redrawn output pair. In its first pass, one of the 30 width samples at ff, 125 C and 5.5 V failed because its table held a repeated time value at seven digits, and the idle figures at sf, -40 C read as a missing unit prefix (1.6 nA). The width bench was run again with ten digits and the idle bench with its figures declared as printed, and the table holds those reruns. The IP holds no resistors or capacitors of the kit, so there is no case of passives against transistors.

.. list-table::
   :header-rows: 1

   * - figure
     - fs, -40 C
     - sf, -40 C, 5.5 V
     - ff, 125 C, vdd 1.62 V
     - ff, 125 C, vdd 1.98 V, 5.5 V
   * - walk, good slots of 8
     - 8
     - 8
     - 8
     - 8
   * - rise time, ns
     - 13.44 (3.0 V)
     - 10.21 (5.5 V)
     - 17.36 (3.0 V)
     - 12.30 (5.5 V)
   * - largest delay, ns
     - 12.23
     - 7.46
     - 14.64
     - 8.87
   * - fall charge at 5.5 V, pC
     - 4.78
     - 4.73
     - 5.34
     - 5.32
   * - largest shifter delay, ns
     - 1.47
     - 1.37
     - 1.22
     - 0.86
   * - smallest latch margin, V
     - 1.44
     - 2.42
     - 1.41
     - 2.52
   * - largest width error, ns
     - -0.17
     - -0.25
     - 0.63 (30 samples)
     - 0.63
   * - peak of a 30 ns pulse, % of vhs
     - 99.1
     - 100.0
     - 96.3
     - 99.6
   * - tail current, uA
     - 20.04 to 20.12
     - 20.17
     - 19.96 to 20.29
     - 20.28 to 20.84
   * - idle current on vhs, largest, uA
     - 0.006
     - 0.005
     - 0.104
     - 0.103
   * - largest 1.8 V device voltage on an edge, V
     - 1.717
     - 1.708
     - 1.697
     - 2.024 (missed)
   * - largest 5 V device voltage on an edge at 5.5 V, V
     - 5.752 (missed)
     - 5.755 (missed)
     - 5.711 (missed)
     - 5.711 (missed)
   * - largest 1.8 V device voltage, settled, V
     - 1.620
     - 1.620
     - 1.620
     - 1.980
   * - largest 5 V gate voltage, settled, at 5.5 V, V
     - 5.502 (missed)
     - 5.504 (missed)
     - 5.508 (missed)
     - 5.508 (missed)

Every row is met at every crossing except the stress rows. The 5 V devices' edge rows and the settled 5 V gate row miss at 5.5 V at every crossing, as at the sign-off corners, and the 1.8 V devices' edge rows miss only with vdd at 1.98 V. The stress bench was also run on the extracted core at ff, 125 C and vdd 1.98 V (``signoff sim -j 2 --out build/runs/stress_ff125 --corner ff_cold --at temp=125 signoff/tusk.toml stress``): 2.013 V on a 1.8 V device and 5.868 V on a 5 V device on an edge, 1.980 V and 5.530 V settled. In the run before the ratioed sensing, the armed steering drain settled at 1.780 V at that crossing and the edges of d kicked it to 2.011 V on the schematic and 1.923 V on the extracted core. The log of the last pass is build/runs/crossings.log.

Shifter with drawn wiring
-------------------------

``make shifter-wire`` runs the shifter (steer, mirror, latch and the buffer's input stage) with 20 fF more on each latch node at sf_hot and 3.0 V, on the schematic. On the core of this session (pull-down outputs at 160 uA, latch NMOS at 1/0.5, the wider inverse of d) the shifter delay is 1.71 ns on the rise and 1.61 ns on the fall, and lp settles 1.70 V above and 1.29 V below the buffer's threshold of 1.29 V. Before the repair of the hand-over, the same case took 13.5 ns on the rise (review of the typical slice).

Edge time against high-side supply
----------------------------------

``make edge-sweep`` runs the edge bench of the extracted core at vhs 3.0, 3.5, 4.0, 4.5, 5.0 and 5.5 V at tt, sf_hot and fs_hot, with nominal devices (``signoff sim -j 2 --out build/runs/edge_sweep --corner tt,sf_hot,fs_hot --at vhs=3.0,3.5,4.0,4.5,5.0,5.5 --samples 0 signoff/tusk.toml edge``). Both edges are taken at all three corners, sf_hot being the worst for the rise and fs_hot for the fall. scripts/plot_edge_sweep.py reads the run's table of values and draws doc/edge_vhs.png, and it stops when a corner or a supply is missing or when a run did not simulate the extracted channel. Times are 10 to 90% at the row line, in ns.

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
     - 12.65
     - 19.21
     - 14.50
     - 17.42
     - 15.99
   * - 3.5
     - 14.12
     - 11.72
     - 16.92
     - 13.44
     - 15.68
     - 14.54
   * - 4.0
     - 12.97
     - 11.10
     - 15.40
     - 12.73
     - 14.48
     - 13.59
   * - 4.5
     - 12.17
     - 10.68
     - 14.32
     - 12.21
     - 13.60
     - 12.92
   * - 5.0
     - 11.58
     - 10.37
     - 13.51
     - 11.82
     - 12.93
     - 12.43
   * - 5.5
     - 11.12
     - 10.14
     - 12.88
     - 11.53
     - 12.40
     - 12.05

Every point meets the 60 ns limit and the 40 ns stretch. The rise is the slower edge at every point, by between 0.35 ns (fs_hot, 5.5 V) and 4.71 ns (sf_hot, 3.0 V). The worst rise and fall, at 3.0 V, are the figures of the rise_time and fall_time rows. The run was made on the core with the buffered gate sensing and the vss shield between pg_n and ng, with the edge bench's 0.025 ns step (extracted core, capacitance only); the 18 runs took about 6 minutes on two cores.

Edge time with wire resistance
------------------------------

The sign-off extraction is capacitance-only. ``make edge-rc`` writes a copy of the drawn core's configuration with ``parasitics = "rc"`` for every cell (build/runs/edge_rc/tusk_channel_rc.toml), so that tusk_channel and tusk_bias are extracted with the kit's wire resistance as well, and runs the edge bench with it at sf_hot, fs_hot and ss_cold and vhs 3.0 V with nominal devices. It then runs the same bench on the sign-off configuration (``signoff sim signoff/tusk_channel.toml edge``) at the same corners. The figures are in build/runs/edge_rc/rc.log and c.log. The run below was made on the layout with the buffered gate sensing, the vss shield between pg_n and ng and the NMOS drain strap twice as high, with the edge bench's 0.025 ns step; each RC run takes about 5 minutes on one thread.

.. list-table::
   :header-rows: 1

   * - figure
     - sf_hot, C
     - sf_hot, RC
     - change
     - fs_hot, C
     - fs_hot, RC
     - change
     - ss_cold, C
     - ss_cold, RC
     - change
   * - rise time, ns
     - 19.21
     - 20.38
     - +6.1%
     - 17.42
     - 18.57
     - +6.6%
     - 14.85
     - 16.00
     - +7.7%
   * - fall time, ns
     - 14.50
     - 15.25
     - +5.2%
     - 15.99
     - 16.76
     - +4.8%
     - 11.66
     - 12.40
     - +6.3%
   * - delay, rising, ns
     - 15.93
     - 16.51
     - +3.6%
     - 15.43
     - 16.01
     - +3.7%
     - 14.29
     - 14.87
     - +4.0%
   * - delay, falling, ns
     - 14.67
     - 15.12
     - +3.1%
     - 15.80
     - 16.28
     - +3.0%
     - 13.29
     - 13.74
     - +3.4%
   * - shifter delay, rising, ns
     - 3.21
     - 3.24
     - +0.8%
     - 3.43
     - 3.47
     - +1.1%
     - 3.78
     - 3.80
     - +0.5%
   * - shifter delay, falling, ns
     - 3.29
     - 3.34
     - +1.4%
     - 3.63
     - 3.68
     - +1.5%
     - 3.85
     - 3.90
     - +1.2%
   * - latch margin, rising, V
     - 1.689
     - 1.686
     - -0.2%
     - 1.442
     - 1.442
     - +0.0%
     - 1.613
     - 1.613
     - -0.0%
   * - latch margin, falling, V
     - 1.259
     - 1.258
     - -0.1%
     - 1.505
     - 1.504
     - -0.1%
     - 1.334
     - 1.333
     - -0.1%
   * - charge from vhs during a fall, pC
     - 3.42
     - 3.42
     - +0.2%
     - 3.37
     - 3.38
     - +0.1%
     - 3.16
     - 3.16
     - -0.1%
   * - dead time, rising, ns
     - 3.11
     - 3.17
     - +1.9%
     - 3.19
     - 3.26
     - +2.1%
     - 2.73
     - 2.81
     - +2.8%
   * - dead time, falling, ns
     - 2.82
     - 2.88
     - +2.4%
     - 2.84
     - 2.90
     - +2.2%
     - 2.27
     - 2.34
     - +3.3%

With wire resistance the row-line edges are 4.8 to 7.7% slower and the delays 3.0 to 4.0% longer, and every edge row is still met with a wide margin (the worst rise is 20.38 ns against 60 ns). The delays move past the 16 ns of the stretch rows at fs_hot on the fall (16.28 ns) and at sf_hot and fs_hot on the rise (16.51 and 16.01 ns); those rows are judged on the capacitance-only extraction of the sign-off, where they are met by 0.07 and 0.20 ns. The capacitance-only figures of the datasheet are therefore up to 7.7% optimistic on the edges and up to 4.0% on the delays.

The cause is the resistance of the output paths, most of it in the diffusion contacts of the output pair. A one-off run, made by hand-editing copies of the sign-off run's edge decks at sf_hot and fs_hot and 3.0 V, put resistors in series with the output devices of the capacitance-only netlist: on the PMOS drains, NMOS drains, PMOS sources and NMOS sources, first the contacts alone as the path check gives them (2.017, 1.341, 1.834 and 1.149 ohm) and then the totals from diffusion to port (2.691, 2.036, 2.308 and 1.887 ohm).

.. list-table::
   :header-rows: 1

   * - figure
     - C
     - C and contacts
     - C and path totals
     - RC
   * - rise time, sf_hot, ns
     - 19.21
     - 20.10 (76% of the RC shift)
     - 20.36 (98%)
     - 20.38
   * - fall time, sf_hot, ns
     - 14.50
     - 14.99 (65% of the RC shift)
     - 15.28 (103%)
     - 15.25
   * - rise time, fs_hot, ns
     - 17.42
     - 18.30 (76% of the RC shift)
     - 18.55 (98%)
     - 18.57
   * - fall time, fs_hot, ns
     - 15.99
     - 16.49 (65% of the RC shift)
     - 16.78 (103%)
     - 16.76

The path totals reproduce 98 to 103% of the RC shift of the edges, and the contacts alone 65 to 76%, so the RC shift comes from the output paths, with the contacts as its largest part, and not from the gate straps of the output fingers, whose resistance the RC netlist also holds. The path rows judge only the metal part (0.47 to 0.74 ohm); the contacts are printed beside it by the path check.

Before the buffered gate sensing, on the layout with the ratioed gate sensing and the 0.5 ns largest step, the same target gave 5.0 to 6.6% on the edges and 1.8 to 2.8% on the delays at sf_hot and fs_hot, and before the output pair was redrawn, with single-cut via stacks on its sources and the far vss port (review of the drawn core, U2 and U3), 9.2 to 9.9% on the rise, 14.2 to 15.3% on the fall and 6.0 to 7.5% on the delays.

Edge bench step
---------------

``make edge-step`` runs the edge bench of the extracted core at ff_cold and vhs 5.5 V, where the dead time is shortest, once as it stands (largest step 0.025 ns) and once from a copy of the deck and the channel's configuration with the step halved (build/runs/edge_step/full.log and half.log). The run below was made on the layout with the buffered gate sensing and the vss shield between pg_n and ng.

.. list-table::
   :header-rows: 1

   * - figure
     - step 0.025 ns
     - step 0.0125 ns
     - change
   * - rise time, ns
     - 9.7662
     - 9.7661
     - -0.00%
   * - fall time, ns
     - 9.0293
     - 9.0293
     - +0.00%
   * - delay, rising, ns
     - 8.1225
     - 8.1235
     - +0.01%
   * - delay, falling, ns
     - 7.8604
     - 7.8586
     - -0.02%
   * - shifter delay, rising, ns
     - 2.4604
     - 2.4605
     - +0.00%
   * - shifter delay, falling, ns
     - 2.0056
     - 2.0043
     - -0.06%
   * - latch margin, rising, V
     - 2.543
     - 2.5428
     - -0.01%
   * - latch margin, falling, V
     - 2.5245
     - 2.5243
     - -0.01%
   * - charge from vhs during a fall, pC
     - 6.3562
     - 6.354
     - -0.03%
   * - dead time, rising, ns
     - 0.95142
     - 0.95387
     - +0.26%
   * - dead time, falling, ns
     - 0.83095
     - 0.83133
     - +0.05%
   * - output peak current, rising, mA
     - 83.501
     - 83.497
     - -0.00%
   * - output peak current, falling, mA
     - 73.597
     - 73.596
     - -0.00%

No figure moves by more than 0.26%. The same target with the earlier largest step of 0.05 ns against 0.025 ns, on the same layout, moved the rising dead time from 0.940 to 0.951 ns (+1.19%) and the falling one from 0.826 to 0.831 ns (+0.63%), and every other figure by at most 0.14%, so the step was halved. Before the buffered sensing, the bench's step of 0.5 ns had moved the rising dead time from 1.38 to 1.28 ns and the fall charge from 6.92 to 7.41 pC against a 0.02 ns step (review of the output stage, W7). Each edge run takes about 38 s at 0.025 ns against 14 s at 0.05 ns.

Row-line peak against pulse width
---------------------------------

``make pulse-sweep`` adds the pulse-sweep bench (benches/pulse_sweep.sp, pulses of 2 to 60 ns on d) to a copy of the models configuration and runs it on the extracted core at sf_hot, fs_hot and ss_cold, the corners of the slowest edges, at vhs 3.0 V. scripts/plot_pulse_sweep.py draws doc/pulse_peak.png from the run's tables, one curve for each corner that the run holds; it stops when a run has no table, when its pulses on d are not the sweep's widths, or when it did not simulate the extracted channel. It does not check that all three corners are there. Peaks are in percent of vhs; the run was made on the layout with the buffered gate sensing and the vss shield.

.. list-table::
   :header-rows: 1

   * - pulse on d, ns
     - sf_hot
     - fs_hot
     - ss_cold
   * - 2
     - 0.0%
     - 0.0%
     - 0.0%
   * - 4
     - 30.8%
     - 23.3%
     - 38.3%
   * - 6
     - 40.6%
     - 39.9%
     - 56.1%
   * - 8
     - 43.1%
     - 43.7%
     - 58.2%
   * - 10
     - 51.1%
     - 53.0%
     - 66.6%
   * - 12
     - 59.8%
     - 62.7%
     - 75.0%
   * - 15
     - 71.2%
     - 74.7%
     - 84.8%
   * - 20
     - 84.7%
     - 87.4%
     - 93.8%
   * - 25
     - 92.3%
     - 94.1%
     - 97.6%
   * - 30
     - 96.2%
     - 97.3%
     - 99.1%
   * - 40
     - 99.2%
     - 99.5%
     - 100.0%
   * - 50
     - 99.9%
     - 100.0%
     - 100.1%
   * - 60
     - 100.1%
     - 100.1%
     - 100.1%

sf_hot is the worst corner from 8 ns up: a 12 ns pulse reaches 59.8%, a 15 ns pulse 71.2% and a 30 ns pulse 96.2%, against 34.7%, 50.6% and 92.6% with the unbuffered sense (the same target on that core, sf_hot). A 2 ns pulse leaves the row line at rest at every corner. Below 8 ns the order of the corners changes, and ss_cold rises highest at every width from 4 ns up.

Holder charge
-------------

This run has no make target; it was made once, by hand-editing a copy of one run of the sign-off. The deck and extracted netlist of the edge bench at ff_cold and vhs 5.5 V (from ``signoff run signoff/tusk.toml``, extracted core, largest step 0.025 ns) were copied, a 0 V source was put in the source lead of each holder of tusk_buffer (XMpgh on pg, XMngh on ng, both 0.42/0.5), and the charge through each was integrated over the edge windows, 50 to 200 ns for the rise of d and 350 to 500 ns for its fall, as the absolute value of its current.

.. list-table::
   :header-rows: 1

   * - holder
     - rise of d
     - fall of d
   * - XMpgh (pg), charge and peak
     - 0.024 pC, 43 uA
     - 0.006 pC, 9 uA
   * - XMngh (ng), charge and peak
     - 0.009 pC, 11 uA
     - 0.110 pC, 127 uA

The largest, 0.110 pC on the fall, is 1.7% of the 6.36 pC drawn from vhs during that fall. With 2 and 1 um holders gated by the unbuffered sense nodes the review of the output stage found 1.17 and 0.95 pC an edge at the same corner (W6).
