Channel design
==============

A channel is a current-mirror level shifter with an adjustment pair, followed by a weak latch and a tapered output buffer. The token register and the bias block are shared by the four channels of a slice.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - supply
     - function
   * - tusk_bias
     - ibias nbias vdd vss
     - vdd
     - 10 uA reference under a cascode whose gate is made inside, so the reference drain sits at 0.29 to 0.49 V, close to the common source of a steering pair. nbias feeds the four tails through an always-on device that keeps the tail kickback off the reference node.
   * - tusk_steer
     - d dn ca cb nbias vdd vss
     - vdd
     - 20 uA long-L tail, steering pair on d and its local inverse, and one nfet_g5v0d10v5 cascode a side with its gate on vdd. ca conducts while d is high, cb while d is low. dn also holds the mirror's idle pull-down diode.
   * - tusk_mirror
     - ca cb d dn a_n lp ln vhs vss
     - vhs
     - For each branch, two series NMOS in parallel (the adjustment pair, gated by the other latch node and by the buffer's input inverter), a PMOS diode, a 10x output that pulls its own latch node up (200 uA) and a 2x output into a small NMOS mirror whose 4x output pulls the other node down (160 uA). Two small inverters make a_p and a_nn from a_n.
   * - tusk_regen
     - lp ln vhs vss
     - vhs
     - Cross-coupled inverters that hold the state while both branches are cut, with 0.42/4 PMOS that lose to the mirror outputs and 1/0.5 NMOS that hold the low node against the mirror's gate steps.
   * - tusk_buffer
     - a a_n out vhs vss
     - vhs
     - Input inverter, two separate drivers, a NAND-type final predriver for the PMOS gate and a NOR-type one for the NMOS gate, each gated by the sensed state of the other gate, and the output pair (200 um PMOS, 96 um NMOS, L = 0.5 um). a_n, the input inverter's output, also sets the mirror's series gates.
   * - tusk_channel
     - d out nbias vdd vhs vss
     - both
     - Steer, mirror, latch and buffer of one channel, drawn as one flat layout and simulated from its extraction.
   * - tusk_slice
     - vdd vss vhs ibias clk rst_n dir tok tok_rev pol0..3 wid0..3 out0..3 tok_out tok_rev_out
     - both
     - Bias, token register and four channels.
   * - tusk_token
     - clk rst_n dir tok tok_rev pol0..3 wid0..3 d0..3 tok_out tok_rev_out vdd vss
     - vdd
     - rtl/tusk_token.sv synthesised to 16 sky130_fd_sc_hd cells and written to SPICE from its JSON netlist by scripts/json_to_spice.py (generated in build/token).

Adjustment pair
---------------

Each branch has two series devices in parallel between its cascode drain and its mirror diode. In branch A, which pulls lp up, one gate is on ln and the other on a_n of the buffer's input inverter, taken through two small inverters (a_p, then a_nn). In branch B, which pulls lp down, one gate is on lp and the other on a_p. A branch therefore conducts while the latch still disagrees with d or the buffer has not yet switched, and it is cut only when both have happened. The cut can no longer come before lp has crossed the buffer's threshold, whatever the wiring on the latch nodes, because the threshold that ends the branch is the buffer's own. Once both series devices are off, the tail is starved, so an idle channel draws only leakage from vhs. The other branch is armed with its nodes settled and takes over at the next edge. A latch that powers up in the wrong state is flipped by the armed branch as soon as vdd and ibias are present (startup bench, and its control run with the bias held off in the recorded runs).

When lp rises, the series device of the newly armed branch B charges its cascode drain from ground to about 4 V through the idle mirror diode. Its pull-down output would then discharge lp against the weak latch. A 0.42/0.5 device on each pull-down diode, gated by d or dn from the steering side, holds the diode of the branch whose steering side is off at ground, so the re-arm charge cannot reach the latch node.

The shifter delay, d 50% to lp 50%, is held to the 5 ns of the delay budget in each direction, and the latch node must settle at least 0.5 V beyond the buffer's input threshold after each edge (rows shift_delay_rise, shift_delay_fall, latch_margin_rise and latch_margin_fall at every corner, with 30 mismatch samples at ff_cold and 5.5 V). The threshold is taken in the same transient from a spare copy of the input inverter whose input is ramped up and back down after the pulse, as the mean of the two crossings. A DC sweep gave the same level within 0.1 mV over the 30 mismatch samples of ``signoff sim signoff/tusk.toml edge --corner ff_cold --at vhs=5.5`` (extracted core), but needed gmin stepping at every point of every sample. With 20 fF more on each latch node, the shifter alone takes 1.71 ns on the rise and 1.61 ns on the fall at sf_hot and 3.0 V, and lp settles 1.70 V above and 1.29 V below the threshold (schematic, ``make shifter-wire``, with the latch NMOS at 1/0.5 as described below). The same deck took 13.5 ns on the rise before the repair, in the review of the typical slice.

While a branch is cut, the steering drain on its armed side floats up towards vdd less the cascode's subthreshold gate-source voltage, and the next edge of d kicks it higher through the steering device. In the review of the typical slice it reached about 1.68 V at sf_hot with vdd 1.62 V, above vdd, and 1.94 V at ff, 125 C and vdd 1.98 V (schematic, the review's probed copies of the benches). The stress bench of the sign-off configuration shows the same node peaking at 1.60 V at sf_hot and 1.89 V at ff, 125 C and vdd 1.98 V, both at vhs 5.5 V (schematic, `signoff sim signoff/tusk.toml stress`, the second with `--corner ff_cold --at temp=125`). Either way the drain is far above the 1.2 V that the plan aimed at and comes within 0.1 V of vdd or of the 1.98 V rating, so the design does not rely on it staying below vdd. The stress rows hold every 1.8 V device to 1.98 V instead. Holding the drain lower would need microamps in the armed branch.

At vhs 5.5 V a node that sits at a rail overstresses a device with any kick past that rail, and the edges of d and of the firing diode node kick several of them. The latch NMOS are 1/0.5 rather than 0.42/4, so they hold the low latch node while the 20 um output of the firing branch steps its gate. A flip still starts at the high node, which only the 0.42/4 PMOS hold, so lp can rise only once ln has fallen. Each pull-down diode carries a dummy of its holder, gated in the opposite phase, whose gate wiring runs beside the diode's drop. The inverter that makes a_nn is 4/2, so a_nn stays at its rail while the re-armed branch charges ca under XM1. In the layout no diode node runs beside the 1.8 V tracks d and dn. nb has the top track of the channel, and a vss track separates dn from pa and pb.

On the extracted core at ff_cold and 5.5 V, nb now dips to -0.07 V instead of -0.32 V, ln to -0.04 V instead of -0.17 V, and pa stays at vhs (``signoff sim signoff/tusk.toml stress --corner ff_cold --at vhs=5.5``). The largest voltage on a device of tusk_mirror or tusk_regen is then 5.65 V on XM1 and XM21, between pa at vhs and ca, which the steering side takes to -0.15 V as d falls. The stronger latch NMOS slow the rise of lp. The extracted shifter takes 3.74 ns on the rise and 4.22 ns on the fall at ss_cold and 3.0 V, 3.20 and 3.56 ns at sf_hot, and 3.42 and 3.84 ns at fs_hot, and lp settles at least 1.27 V beyond the buffer's threshold (``signoff sim signoff/tusk.toml edge --samples 0`` at each of these corners at 3.0 V, nominal devices).

Once a branch is cut, its mirror diode comes back to vhs only through its 0.42/10 keeper. On the way it lets go of the other diode, which the cross-coupled pair held, and lifts it and the high latch node, so at 5.5 V pb and lp or ln stand up to 48 mV above vhs 20 ns after an edge and come back within 70 to 120 ns (extracted core, ``signoff sim -j 2 signoff/tusk.toml stress``). The row stress_settled_hv_gate is open on these levels. Holders timed from the buffer's inverter chain brought the settled level to within 0.2 mV of vhs, but such a holder is half open while the chain sits at the buffer's threshold, which gives the latch a DC state there that the operating point of the stress bench found at ff_cold and fs_hot. The attempts are listed in the design failures, section "5 V gates above vhs after an edge".

Output buffer
-------------

The PMOS gate may only fall once the NMOS gate is low, and the NMOS gate may only rise once the PMOS gate is high. In each final predriver the sensed input drives the series device on the rail side and the driver's input the one next to the output gate. The opposite order lets the channel of the 20 to 24 um sensed device swing with the output gate while its own gate is held by a 1 to 2 um device, which took the sense nodes to 6.5 V and -0.9 V at vhs 5.5 V. With the sensed device on the rail side, its turn-off on the rising edge of the row line, together with the rise of ndrive, steps the floating stack node past its rail. A holder gated by a_n, which switches before either driver, keeps that node within about 0.2 V of vhs at 5.5 V (stress bench at ff_cold, schematic). A holder gated by the opposite output gate would hold it tighter but opens a path around the break-before-make and raised the fall charge from 3.8 to 5.3 pC. The output pair was sized by saturation current: 22 mA for the PMOS at sf, 125 C and 3.0 V, and 22 mA for the NMOS at fs, 125 C and 3.0 V, with a DC on-resistance of 50 and 35 ohm there (drive bench of the sign-off run, schematic). The NMOS is 96 um rather than 80 um so that the rising and falling delays agree at fs.

Each output gate is sensed by a slice of its own output device against a weak pull of the other type: on ng a 12 um NMOS (1/8 of the output NMOS) against a 0.42/1.2 PMOS, on pg a 24 um PMOS (1/8 of the output PMOS) against a 0.42/1.5 NMOS. The trip node of each ratioed stage drives only a small copy inverter, and the copy drives a second inverter whose output, ng_n or pg_n, gates the late input of the other final predriver (XMpgs or XMngs) and its holder (XMpgh or XMngh). So no large gate hangs on a node that only a 0.42 um pull holds: the 20 and 24 um stack gates are driven by 2 and 4 um inverters. The copy inverters are skewed the way their trip node moves first, the ng copy (0.7 um PMOS, 1 um NMOS) to a low threshold and the pg copy (3 um PMOS, 0.42 um NMOS) to a high one, so that each acts before its trip node has swung all the way. The holders are 0.42/0.5 and hold only; they meet the predriver's stack on each edge and, gated from the driven nodes, turn off before it moves.

A DC sweep of each sense chain beside a copy of its output device, with the drain at the far rail, puts the switching of ng_n and pg_n at these gate levels and output currents at the five corners (design-time deck on the schematic, not kept in the project).

.. list-table::
   :header-rows: 1

   * - sense
     - vhs
     - gate level at the trip
     - output current at the trip
   * - ng
     - 3.0 V
     - 0.58 to 0.92 V
     - 0.10 to 0.15 mA (0.33 to 0.56% of full drive)
   * - ng
     - 5.5 V
     - 0.70 to 1.02 V
     - 0.81 to 1.40 mA (1.46 to 1.82%)
   * - pg
     - 3.0 V
     - 0.76 to 1.17 V below vhs
     - 0.18 to 0.31 mA (0.68 to 0.99%)
   * - pg
     - 5.5 V
     - 0.93 to 1.34 V below vhs
     - 1.23 to 2.09 mA (1.69 to 2.29%)

At 5.5 V the static trips lie above the 1 mA level of the dead-time rows, at up to 1.40 mA on the NMOS and 2.09 mA on the PMOS (ff_cold, against 77 and 92 mA at full drive). The earlier sensing, with 0.42/2.2 and 0.42/5 pulls and no buffer, tripped under 1% at every corner, but its weak pulls slewed the stack gates and its delays reached 20.6 and 22.7 ns. With the buffered sense the break-before-make at 5.5 V rests on the delay of the copy inverter and the second inverter, which the predriver's edge outruns: the dead time, timed at the 1 mA levels, is 0.83 ns or more at every corner, and the output devices are never on together above 1 mA on a normal edge. A gate that stalls between its trip and its 1 mA level would overlap the other device by up to about 1 mA at ff_cold 5.5 V; the stack gates are driven, so no such stall was seen in any bench.

The edge bench times the dead time between the two gates' crossings of the level at which each output device carries 1 mA, which it finds on spare copies of the output pair whose gates are ramped after the pulse in the same run, each drain held at the far rail by a source of its own. A drain current of the channel's own devices cannot serve, because the device that turns off carries no current once the row line has settled. Its largest step around the edges is 0.025 ns: at ff_cold and 5.5 V, halving it moves no figure by more than 0.26% (``make edge-step``, recorded in the recorded runs).

The figures below are from the edge bench of the drawn core's sign-off run at the five corners and at 3.0 and 5.5 V (``signoff run signoff/tusk_channel.toml``, extracted core, capacitance only).

.. list-table::
   :header-rows: 1

   * - corner
     - dead time, rising, 3.0 V
     - dead time, falling, 3.0 V
     - dead time, rising, 5.5 V
     - dead time, falling, 5.5 V
     - delay, rising, 3.0 V
     - delay, falling, 3.0 V
   * - tt
     - 2.74 ns
     - 2.33 ns
     - 1.20 ns
     - 1.06 ns
     - 13.88 ns
     - 13.00 ns
   * - ss_cold
     - 2.73 ns
     - 2.27 ns
     - 1.14 ns
     - 1.01 ns
     - 14.29 ns
     - 13.29 ns
   * - ff_cold
     - 2.10 ns
     - 1.74 ns
     - 0.95 ns
     - 0.83 ns
     - 11.64 ns
     - 10.90 ns
   * - sf_hot
     - 3.11 ns
     - 2.82 ns
     - 1.39 ns
     - 1.30 ns
     - 15.93 ns
     - 14.67 ns
   * - fs_hot
     - 3.19 ns
     - 2.84 ns
     - 1.45 ns
     - 1.28 ns
     - 15.43 ns
     - 15.80 ns

With 30 mismatch samples at ff_cold and 5.5 V, where the dead time is shortest, it stays at 0.940 ns or more on the rise and 0.828 ns or more on the fall (rows dead_time_rise_mismatch and dead_time_fall_mismatch of the same run, extracted core). The delays at 3.0 V reach 15.93 ns (rise, sf_hot) and 15.80 ns (fall, fs_hot), inside the 16 ns of the stretch rows delay_rise_stretch and delay_fall_stretch, against 20.6 and 22.7 ns with the unbuffered sense. The charge from vhs during a fall is 6.65 pC at most (sf_hot, 5.5 V), against 8.4 pC before. The holders now carry 0.11 pC an edge at most at ff_cold and 5.5 V, against 1.17 and 0.95 pC with 2 and 1 um holders gated by the unbuffered sense nodes (edge bench of the extracted core with a 0 V source in each holder's source lead, a one-off run described in the recorded runs). A pulse on d of 12 ns lifts the row line to 59.8% of vhs and one of 15 ns to 71.2% at sf_hot and 3.0 V, the worst corner, and one of 30 ns to 96.2% (pulse bench of the sign-off run, extracted core); doc/pulse_peak.png shows the peak against the width.

The copy inverters take the kick that the sense nodes took before. On the rise of d, pg_trip rises fast through the 24 um sense PMOS and lifts pg_copy, held high by the 3 um PMOS of its copy inverter, about 0.42 V above vhs through that inverter's gate-drain overlap; on the fall, ng_trip falls fast through the 12 um sense NMOS and takes ng_copy about 0.38 V below ground. This sets the largest 5 V device voltage at 5.920 V on the rise and 5.892 V on the fall (stress bench, ss_cold, 5.5 V, extracted core), against 5.878 V before from pg_n kicked below ground; the peak stress rows stay on the open-items list with both edges named.

Real-number model
-----------------

model/tusk_channel_rn.sv stands in for one channel in the chip's logic simulations. It steps on each rising edge of tick, whose period is its parameter STEP_NS (0.1 ns by default), and takes its tables and delays from one parameter include a corner, model/tusk_channel_rn_params_CORNER.svh for tt, ss_cold, ff_cold, sf_hot and fs_hot. The corner is chosen when the model is compiled, by defining TUSK_CORNER_SS_COLD, TUSK_CORNER_FF_COLD, TUSK_CORNER_SF_HOT or TUSK_CORNER_FS_HOT (``iverilog -I model -DTUSK_CORNER_FF_COLD``, for instance); with none of these defined it takes tt. A define of any other name is not seen, and the model then takes tt as well.

.. list-table::
   :header-rows: 1

   * - port
     - type
     - function
   * - tick
     - logic
     - time step of the model, period STEP_NS
   * - d
     - logic
     - drive of the channel, as d of tusk_channel
   * - vhs
     - real
     - high-side supply in volts, 3.0 to 5.5
   * - row
     - real
     - row line in volts, behind 20 ohm and across 100 pF

Once d has differed from the state of the output pair for the turn-on delay of that edge (delay_rise_ns or delay_fall_ns, rounded to whole ticks), the pair takes the state of d. A pulse on d shorter than the delay is swallowed, where the transistors make a runt, so the minimum input width of the datasheet applies to the model too. The model powers up pulling down with the row line at 0 V.

The row line then charges through the device that is on. With C = 100 pF and R = 20 ohm, the drain of the output pair sits at out = row + R i, and the current i into the line is the PMOS curve I_p(out) while pulling up, or minus the NMOS curve I_n(out) while pulling down. Both curves are taken at full gate drive over the whole drain swing, so the knee of each device is followed and no single current limit or on-resistance is assumed. Each tick is one trapezoidal step:

   row(n+1) = row(n) + dt / (2 C) x (i(n) + i(n+1))

which makes out = row(n) + dt / (2 C) x i(n) + (R + dt / (2 C)) x i(n+1), a straight load line. The tables are linear between their points, so a bisection over the drain grid finds the segment where the load line meets the curve, and the step is solved exactly inside it. While the line rests within 0.1 mV of the rail that it is pulled to, with less than 10 uA flowing, the model stops stepping, which keeps four channels cheap in long runs.

Each curve is tabled at 41 points of out from 0 V to vhs, for vhs from 3.0 to 5.5 V in steps of 0.5 V. Between two of these supplies the model interpolates both tables at the same fraction of vhs, and the delays likewise. Below 3.0 V or above 5.5 V the nearest table is used at the fraction of the actual vhs, which is outside the range that the model was measured for.

.. list-table::
   :header-rows: 1

   * - parameter
     - ngspice run of the channel, with tusk_bias and the kit buffer on d, at the same corner
   * - pmos_point
     - DC sweep of a source on out from 0 V to vhs, with d held at vdd
   * - nmos_point
     - the same sweep with d held at 0 V
   * - delay_rise_ns, delay_fall_ns
     - transient of the edge bench's fixture with a pulse on d, from d at 50% to the current in the 20 ohm resistor reaching half of the device's DC current at full swing (out at 0 V for the PMOS, at vhs for the NMOS)

The model switches its device on as a step, and a step that carries the same charge as a linear turn-on sits at its middle, which is why the turn-on is taken at half the current. No rise or fall time of the row line enters the model.

The model bench (benches/model.py, a command bench with the bias and the channel as its cells) runs these decks over the supply grid and writes a fresh include of its corner into its run folder. It then compiles the model as it ships, from the model folder with the define of its corner, so that it reads the committed include of that corner, runs it in Icarus on the edge bench's stimulus (model/tusk_channel_rn_edge.sv), and simulates the transistors' edge in the same run. It prints rise_error_pct and fall_error_pct, the model's 10 to 90% time less that of the transistors over that of the transistors (the rows model_rise and model_rise_shipped judge rise_error_pct), beside the DC currents at full swing (pmos_current_ma, nmos_current_ma) and the turn-on delays at the run's vhs, which a change of the output pair moves. ``make model-params`` runs the bench at each of the five corners at vhs 5.0 V and copies each fresh include into the model folder; each include covers the whole supply grid, so the vhs of the run changes only its first line, which names the corner and the run.

The table below compares the model, with the committed include of each corner, with the extracted core (model bench, ``signoff sim signoff/tusk.toml model --samples 0`` at the five corners and vhs 3.0 and 5.5 V, capacitance-only extraction). The model's 50% delays of the row line are 0 to 0.16 ns later than the transistors' at every corner and supply, most on the rise at ss_cold and 3.0 V. A model run of the edge stimulus (700 ns in 0.1 ns ticks) takes 0.22 s in Icarus.

.. list-table::
   :header-rows: 1

   * - corner
     - vhs, V
     - rise, ns
     - rise error, %
     - fall, ns
     - fall error, %
     - PMOS current, mA
   * - tt
     - 3.0
     - 15.92
     - -0.22
     - 12.65
     - -0.28
     - 26.2
   * - tt
     - 5.5
     - 11.12
     - -0.11
     - 10.15
     - -0.22
     - 79.8
   * - ss_cold
     - 3.0
     - 14.85
     - -0.19
     - 11.67
     - -0.29
     - 26.6
   * - ss_cold
     - 5.5
     - 10.29
     - -0.15
     - 9.40
     - -0.19
     - 82.8
   * - ff_cold
     - 3.0
     - 13.42
     - -0.19
     - 10.81
     - -0.27
     - 31.1
   * - ff_cold
     - 5.5
     - 9.77
     - -0.12
     - 9.03
     - -0.14
     - 91.6
   * - sf_hot
     - 3.0
     - 19.22
     - -0.25
     - 14.50
     - -0.32
     - 21.9
   * - sf_hot
     - 5.5
     - 12.88
     - -0.17
     - 11.53
     - -0.20
     - 69.3
   * - fs_hot
     - 3.0
     - 17.42
     - -0.25
     - 15.99
     - -0.31
     - 25.3
   * - fs_hot
     - 5.5
     - 12.40
     - -0.19
     - 12.06
     - -0.22
     - 73.9

The planted fault outp_finger_width enters the width of one of five fingers (40 um) where the output PMOS's total of 200 um belongs, in the schematic and in the drawn channel. On a patched copy at sf_hot and 3.0 V the edge bench reads a rise of 84.4 ns against the limit of 60 ns, and the model bench reads pmos_current_ma at 4.36 mA instead of 21.9 mA (extracted core, ``signoff sim signoff/tusk.toml edge --corner sf_hot --at vhs=3.0 --samples 0`` and the model bench at the same corner). The committed model of sf_hot keeps its rise of 19.17 ns against the transistors' 84.36 ns, a rise error of -77.28%, and -76.66% at tt and 3.0 V, so the fault fails model_rise too (model bench, ``signoff sim signoff/tusk.toml model --corner sf_hot,tt --at vhs=3.0 --samples 0`` on a patched copy); the sign-off run plants it for that row as the entry outp_finger_width_model.

Layout
------

tusk_bias and tusk_channel are drawn by the Magic scripts in layout/, which share their drawing procedures in layout/draw.tcl. They place the kit's device generators, strap them with straight metal and label the ports on metal in the top cell. ``make layout`` writes build/gds/tusk_bias.gds and build/gds/tusk_channel.gds, and ``make layout-png`` renders doc/tusk_bias_layout.png and doc/tusk_channel_layout.png. The sign-off configuration of the drawn core is signoff/tusk_channel.toml, and the models configuration simulates both cells from their extracted layouts.

Each device carries its own guard ring, a p+ ring on vss around every NMOS and an n+ ring around every PMOS, and the output pair has a second ring, described below. The shifter's NMOS sit in row 1 on a vss rail and its PMOS in row 2 below the high-side rail, both mirrored about one axis, with each mirror diode between its two outputs. Going out from the axis, row 1 holds the steering pair, the cascodes, the two series devices of each branch, the diode pull-down and the NMOS mirror, so that every pair of branch devices lies at equal distance from the axis. The steering pair sits on the axis, both devices in one orientation, and the tail is drawn as two 10/4 fingers like the bias reference. The buffer's PMOS (row 3) sit above the high-side rail and its NMOS (row 4) hang from a second vss rail, in columns that pair devices driven by the same nets. In each final predriver the stack node lies on the outer stripes of both series devices, and the two holders on a_n share a column between the predrivers, each beside the stack node that it holds. The output pair is at the right edge beside the out bus. The sense chains of the two output gates, each a ratioed stage, its copy inverter and its second inverter, stand in columns of rows 3 and 4 between the predrivers and the output pair. Their trip nodes have metal4 tracks of their own with no other net beside them, and a vss track, tied to the west vss strap, runs between pg_n and the ng track, which cut the coupling between them from 4.66 to 1.69 fF (``signoff extract signoff/tusk_channel.toml tusk_channel``). The two inverters that derive the series gates a_p and a_nn from a_n sit at the left end of rows 3 and 4, and their outputs reach row 1 on two metal3 risers across rows 2 and 3. The 1.8 V nets d and dn enter the high-side rows only at the gates of the two diode pull-downs. One n-well covers rows 2 and 3 except the output PMOS and is tied to vhs by the rings. The only PMOS on vdd, the input inverter's, sits at the end of row 1, about 14 um from that well.

The output pair is drawn as an I/O driver, because its row line leaves the chip and its edges carry up to 83 mA. Each output device has a double ring contacted to metal1 on all four sides: the NMOS its p+ ring on vss inside an n-well ring on vhs, the PMOS its n+ ring on vhs inside a p+ ring on vss. The PMOS has an n-well of its own, 2 um from the well of rows 2 and 3, and its p+ ring keeps 0.76 um from their n+ rings. The n-well ring of the NMOS stays 1 um inside the cell's top edge, so that a mirrored neighbour can share the vss rail. Because the rings carry metal1 on the gate side too, the gate bars of the pair leave on metal2, and metal2 bridges tie the inner ring of each device to the outer ring of the other across the rings between them.

The sources of the pair are strapped on metal2 as tall as the drains' straps, three tenths of the fingers' width, with via1 on every source stripe and on the own ring's rail-side row, and via2 and via3 arrays over the whole strap reach collectors on metal3 and metal4 over the device. The vhs collector ends the vhs track beside the PMOS and the vss collector ends the upper vss rail above the NMOS, and each supply port is labelled where its collector meets the track, so the output current never flows in the rails of the predrivers and the shifter. The rest of vss, the lower rail and the tracks of row 1, reaches the same port through the metal3 strap at the west end and the upper rail. The drain straps carry metal3 on via2 arrays along their whole length into the out bus. The path check of the datasheet (section Output paths) measures these paths on the GDS.

Nets run on metal4 tracks between the rows and reach the devices on metal3, so every net's wiring is written out in the script. A device's size and its placement are one line each, and straps are found from the terminals read back from the generated cell. Before writing the cell, the script checks the spacing between nets on metal2 to metal4 and stops on a fault.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - DRC (Magic, KLayout)
     - LVS
   * - tusk_bias
     - 472 um2
     - clean
     - 7 devices and 4 ports match
   * - tusk_channel
     - 5631 um2
     - clean
     - 67 devices and 6 ports match

The areas and checks come from ``signoff run signoff/tusk_channel.toml --only lock,drc,lvs,pex,goals``. The channel measures 90.6 by 62.2 um. The tables below compare the edge bench on the schematic without wire loads and on the extracted core at sf_hot, the worst corner for the rise, and at fs_hot, the worst for the fall, on the core with the buffered gate sensing.

.. list-table::
   :header-rows: 1

   * - figure, sf_hot
     - schematic, 3.0 V
     - extracted, 3.0 V
     - schematic, 5.5 V
     - extracted, 5.5 V
   * - rise, ns
     - 19.18
     - 19.21
     - 12.87
     - 12.88
   * - fall, ns
     - 14.50
     - 14.50
     - 11.53
     - 11.53
   * - delay, rising, ns
     - 11.91
     - 15.93
     - 7.71
     - 10.69
   * - delay, falling, ns
     - 10.78
     - 14.67
     - 7.82
     - 10.55
   * - shifter delay, rising, ns
     - 1.34
     - 3.21
     - 1.28
     - 3.08
   * - shifter delay, falling, ns
     - 1.32
     - 3.29
     - 1.09
     - 2.70
   * - latch margin, rising, V
     - 1.70
     - 1.69
     - 2.96
     - 2.80
   * - latch margin, falling, V
     - 1.29
     - 1.26
     - 2.53
     - 2.43
   * - charge from vhs during a fall, pC
     - 2.21
     - 3.42
     - 4.21
     - 6.65
   * - dead time, rising, ns
     - 1.54
     - 3.11
     - 0.67
     - 1.39
   * - dead time, falling, ns
     - 1.65
     - 2.82
     - 0.75
     - 1.30

.. list-table::
   :header-rows: 1

   * - figure, fs_hot
     - schematic, 3.0 V
     - extracted, 3.0 V
     - schematic, 5.5 V
     - extracted, 5.5 V
   * - rise, ns
     - 17.43
     - 17.42
     - 12.40
     - 12.40
   * - fall, ns
     - 15.96
     - 15.99
     - 12.04
     - 12.05
   * - delay, rising, ns
     - 11.37
     - 15.43
     - 7.73
     - 10.71
   * - delay, falling, ns
     - 11.80
     - 15.80
     - 8.24
     - 11.02
   * - shifter delay, rising, ns
     - 1.56
     - 3.43
     - 1.45
     - 3.22
   * - shifter delay, falling, ns
     - 1.55
     - 3.63
     - 1.24
     - 2.92
   * - latch margin, rising, V
     - 1.46
     - 1.44
     - 2.70
     - 2.59
   * - latch margin, falling, V
     - 1.54
     - 1.50
     - 2.77
     - 2.69
   * - charge from vhs during a fall, pC
     - 2.16
     - 3.37
     - 4.20
     - 6.61
   * - dead time, rising, ns
     - 1.62
     - 3.19
     - 0.71
     - 1.45
   * - dead time, falling, ns
     - 1.64
     - 2.84
     - 0.73
     - 1.28

The wiring adds 2.7 to 4.1 ns to each delay, 1.6 to 2.1 ns of it in the shifter, whose delays more than double, and 0.55 to 1.58 ns in the dead time, because the pulls of the sense stages also charge the wiring of their nodes. The latch nodes lp and ln carry 40 and 32 fF of extracted wiring, the mirror diodes pa and pb 30 and 29 fF, the series gate a_p 22 fF, dn 23 fF, the trip nodes pg_trip and ng_trip 14 and 11 fF, the copy outputs 11 and 12 fF, and the sense outputs pg_n and ng_n 18 and 13 fF (``signoff extract signoff/tusk_channel.toml tusk_channel``). The edges at the row line move by less than 0.3%, because they are set by the output pair and the 100 pF load, and the latch margins by at most 0.16 V. The fall charge rises by 1.2 pC at 3.0 V and by 2.4 pC at 5.5 V, the charge of the wiring of the nets that switch in a fall, which vhs refills once a cycle. Over all five corners the extracted core meets every edge row of the channel's sign-off, and the shifter delay stays under 5 ns (sign-off runs, figures in the README). The schematic columns come from ``signoff sim --schematic --corner sf_hot,fs_hot --at vhs=3.0,5.5 --samples 0 signoff/tusk_channel.toml edge`` and the extracted ones from the drawn core's sign-off run, both with the edge bench's 0.025 ns step. The extraction is capacitance-only. With the kit's RC extraction the edges are 4.8 to 7.7% slower and the delays 3.0 to 4.0% longer at sf_hot, fs_hot and ss_cold and 3.0 V (``make edge-rc``, recorded in the recorded runs). The cause is the resistance of the output paths: the capacitance-only netlist with the path check's totals from diffusion to port in series with the output devices reproduces 98 to 103% of that shift, and the diffusion contacts alone 65 to 76%, so the contacts are its largest part, not the gate straps of the output fingers.

Minimum input width
-------------------

A pulse on d shorter than the shifter and buffer can follow leaves a runt on the row line. The latch always ends in d's state with both branches cut, so the state is safe, but the row line may not reach its level. The minimum width on wid and d is 30 ns. A 30 ns pulse reaches 96.2% of vhs at sf_hot and 3.0 V, the slowest case, and at least 97.3% elsewhere, a 15 ns pulse 71.2% and a 12 ns pulse 59.8% there (extracted core, pulse bench of the sign-off run, every corner at vhs 3.0 and 5.5 V). doc/pulse_peak.png gives the peak against the width from 2 to 60 ns (``make pulse-sweep``, recorded in the recorded runs). The dead time of the output pair comes out of each pulse, so a short pulse loses most where the dead time is longest, at 3.0 V. The row min_pulse_swing holds the 30 ns pulse to 90% of vhs.

Bias current and neighbours
---------------------------

The benches feed ibias from a PMOS mirror of 4/4 devices on vdd, so the bias sees a source with a real compliance. Each channel edge dips nbias by a few millivolts, and it settles within 1 mV in 38 to 80 ns, slowest at ss_cold. A channel beside one that switches 10 ns earlier moves its delay by at most 0.53 ns (extracted core, neighbour bench of the sign-off run at every corner). The mirror's reference branch draws another 10 uA from vdd, which the power bench counts.

Token register
--------------

The register is four falling-edge flip-flops with an asynchronous reset, shifted towards channel 3 while dir is 0 and towards channel 0 while dir is 1. Its gate netlist (16 cells at the typical Liberty) is written to SPICE from Yosys's JSON netlist, with each cell's pins in the order of the kit's cell SPICE and the power pins on vdd and vss.

The logic bench runs the RTL of two registers and four real-number channel models on the rows of the first one in Icarus, at vhs 5.0 V with the model's typical parameters. Its cases are listed below. Every judged slot checks the drive of both registers 100 ns into the slot, where every wid pin is high, and each row line of the first register over the whole slot. The selected row must cross 50% of vhs twice, away from its idle level and back, with its own port's width within 10 ns, and the other rows must stay within 10% of vhs of their idle levels.

.. list-table::
   :header-rows: 1

   * - case
     - channels selected, slot by slot
   * - forward walk, pol 0101
     - none, 0, 1, 2, 3, none
   * - reverse walk, pol 1010
     - none, 3, 2, 1, 0, none
   * - reset 20 ns into the slot after channel 1, then a new walk
     - none, 0, 1, none (reset), none, none, 0, 1, 2, 3, none
   * - dir set to 1 just after the edge that selects channel 2
     - 0, 1, 2, 1, 0, none
   * - two chained registers, dir 1
     - none, 7, 6, 5, 4, 3, 2, 1, 0, none
   * - two chained registers, dir 0
     - none, 0 to 7, none

The reset test holds rst_n low from power-up over 16 patterns of pol and wid, releases it, and clocks the register six times without a token in alternating directions. It counts every output bit that is unknown, on the RTL and on the synthesised gate netlist with the kit's functional cell models. A register without reset gives 94 such bits (unit test on tests/cases/).

The flow is the stock sky130hd flow on rtl/tusk_token.sv with two threads, repaired at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, the kit's closest to the ends of the core supply range, with 0.1 ns of setup and hold margin. The clock is the walk's 400 ns slot, which also covers the 1 us slot of the power bench. The SDC derates every cell and net delay by 5% both ways. Port delays count from the falling edge of clk, with a minimum of 0 ns, because a chained slice's tok_out can change as early as its own register's clock. The flow therefore adds hold buffers on the inputs, and the fast hold slack of 0.24 ns is the tightest figure. Each corner is timed in a session of its own on the final database with its SPEF. Layout versus schematic of the flow is not run, because its `make lvs` fails as installed.
