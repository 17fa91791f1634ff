Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases through it by hand and from the kit's model files. No simulation was part of the review. A second reading of the plan and the requirements gave S1 to S3. Every finding below changed the plan or the benches, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Power at tt, 5.0 V and 1 MHz. The row lines alone take 100 pF x (5 V)^2 x 1 MHz = 2.5 mW, ten times the 0.25 mW limit, and taking off only half CV^2 leaves 1.0 to 1.3 mW, so the result depends on an undefined subtraction.
     - serious
     - The load term is vhs times the charge that the row lines take through their resistors in the same run, over whole token cycles. The bench prints raw power, load term and edge count.
     - Known-answer tests of the power measurement (an ideal switched load reads zero, the half-CV^2 reading differs, no edges fails), then the power bench at tt.
   * - R2
     - With tok fed from tok_out alone, reset leaves a 0 circulating, no row line moves and the bench reads about 0.04 mW while measuring nothing.
     - serious
     - A start pulse is ORed with tok_out through a kit cell, and the measurement fails unless the row lines make two edges per microsecond.
     - Power bench edge count, and the known-answer test with no edges.
   * - R3
     - Width error judged at typical alone, and the skew corners named the wrong way round (in this kit sf slows the PMOS, fs the NMOS).
     - serious
     - The width row is also judged at every corner (tt, ss_cold, ff_cold, sf_hot, fs_hot) at 3.0 and 5.5 V.
     - width_error_corners in the sign-off run.
   * - R4
     - A model with one current limit and one resistance reads 8 to 16% fast in the knee of the output device.
     - serious
     - The real-number model takes the output current from the device's DC curve over the whole swing.
     - model_rise, once the model is built (open).
   * - R5
     - At ss_cold and vdd 1.62 V the HV cascode's source sits at only 0.32 to 0.43 V, so a cascoded tail leaves no room for the steering device.
     - moderate
     - The tail is one long-L device and only the bias mirror is cascoded.
     - Headroom bench at ss_cold, 3.0 and 5.5 V, d both ways: tail current within 5% of 20 uA (project rows headroom_tail_high and headroom_tail_low).
   * - R6
     - A latch node pulled up by the mirror but pulled down only by the weak latch gives edges 2.8 to 5.6 ns apart.
     - moderate
     - Each branch pulls its own node up through the PMOS mirror and the other node down through a small NMOS mirror.
     - Edge bench at every corner, which prints the latch node's rise and fall times and the shifter's delay each way beside the row-line figures, and the width rows.
   * - R7
     - Sizing the output pair by on-resistance from 2.2 RC misses the 60 ns and 40 ns rows, because the device starts in saturation.
     - moderate
     - The output pair is sized by saturation current (12 mA or more at 3.0 V at the skew corner of its type) and checked on the simulated edge.
     - Drive bench at every corner and 3.0 V: saturation current of 12 mA or more and on-resistance of 90 ohm or less for each output device (project rows drive_pmos_idsat, drive_nmos_idsat, drive_pmos_ron, drive_nmos_ron), beside the edge rows.
   * - R8
     - The fall-charge budget left out the final PMOS's own turn-off and the re-armed branch.
     - moderate
     - Budget restated at 6.3 pC.
     - fall_charge at every corner, 5.5 V. The edge bench does not split the charge into its gate and overlap parts.
   * - R9
     - Edge, delay and fall-charge rows belong to the extracted core, but kind models judges the schematic until a layout key is set, so the rows could pass and leave the lists while layout moves them most.
     - serious
     - The results table marks these rows schematic, and the open-items list keeps a part row for the drawn core until its extracted netlist is simulated and a configuration of kind analog adds DRC and LVS.
     - Part row drawn_core in signoff/pending.
   * - R10
     - Start-up never puts a latch in the wrong state, so the recovery through the armed branch is never exercised.
     - moderate
     - Every latch is seeded against its idle level. One slice has vdd present (pol 0101), the other has vhs alone for 5 us (pol 1010), and the bench prints each row's level at the end of that interval.
     - Startup bench at every corner.
   * - R11
     - A walk with one pol and one wid value for all ports passes with two pol or wid bits exchanged, or with a second token.
     - moderate
     - See S3.
     - Walk bench at every corner.
   * - R12
     - Chained slices with one token end each scan slices in forward order with dir = 1.
     - moderate
     - The register has a token end on each side, tok to tok_out and tok_rev to tok_rev_out.
     - Logic bench with two chained registers, once built (open).
   * - S1
     - The extracted-core rows are read from the schematic, and rise_time and rise_time_stretch share one figure, so parasitics that push the delay from 35 to 43 ns would pass.
     - serious
     - As R9. Once tusk_channel is drawn, its layout key is set in the models configuration and a configuration of kind analog for tusk_channel alone adds DRC, LVS and the edge rows on the extracted netlist.
     - Part row drawn_core in signoff/pending.
   * - S2
     - Width error is judged with mismatch at typical and with corners without mismatch, so a corner at +7.6 ns plus 1 ns of 3-sigma mismatch passes both rows and misses the requirement.
     - serious
     - A project row runs the fixed-seed mismatch samples at the corner with the largest width error.
     - Project row width_error_skew_mismatch.
   * - S3
     - With pol 0000 then 1111 and every wid held high, the slice passes with its pol or wid bus reversed.
     - moderate
     - The walk runs pol 0011 forward and 0101 in reverse, so every pair of channels differs in one of them, and all four wid pins pulse in every slot with widths of 100, 150, 200 and 250 ns. A slot is good only when its row pulses with its own width and the other rows hold.
     - Walk bench, the planted fault slice_pol_crossed (pol1 and pol2 exchanged in the slice, caught by walk_corners), and the known-answer tests of the slot judgement (exchanged widths, a second pulsing row, a held row).

Review of the typical slice
---------------------------

The slice as it first landed, with every row met on the schematic at the five corners, was read again from its netlists, and copies of its benches were simulated with more probes, at the sign-off corners, at the crossings and with 30 mismatch samples where stated. The cases below could fail a row, damage a device or hide a slip that no row sees.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - T1
     - At vhs 5.5 V the sense nodes of tusk_buffer were kicked past the rails on every edge (ng_n to 6.51 V, pg_n to -0.92 V), because the 20 to 24 um late-input devices sat next to the output gates and coupled into nodes held by 1 to 2 um devices. The armed steering drain also rose to about vdd.
     - serious
     - The sensed input now drives the rail side of each predriver pair, and a holder on a_n keeps the stack node near its rail. The design notes give the steering drain's real level. The smaller kicks that remain were cut further: dummies of the pull-down holders and a track of its own for nb, latch NMOS of 1/0.5, a 4/2 inverter for a_nn, and a four times wider inverse of d. The largest device voltages are 2.02 V and 5.65 V, from nodes at a rail kicked 20 mV to 0.19 V past it, and the stress rows stay unmet with three recorded attempts each.
     - Stress bench at every corner and at vhs 3.0 and 5.5 V: largest gate-source, gate-drain and drain-source voltage of the 1.8 V and the 5 V devices against 1.98 V and 5.5 V (rows stress_lv_* and stress_hv_*, with the misses listed in the open items).
   * - T2
     - With 20 fF more on each latch node the shifter took 13.5 ns on the rise at sf_hot and 3.0 V, because the series device was cut by ln before lp had risen. After the cut, re-arming the other cascode drain fired the idle mirror, and at ff_cold and 5.5 V lp stalled 0.2 V above the buffer's threshold, with a margin near zero under mismatch.
     - serious
     - Each branch has a second series device gated from the buffer's own input inverter, so it stays on until lp has crossed the buffer's threshold, and the idle pull-down diode is held at ground from the steering side. The pull-down outputs are 160 uA against the drawn latch wiring.
     - Rows shift_delay_rise and shift_delay_fall (5 ns) and latch_margin_rise and latch_margin_fall (0.5 V) at every corner and at vhs 3.0 and 5.5 V on the extracted core, the margins also with 30 mismatch samples at ff_cold and 5.5 V, and the recorded run ``make shifter-wire`` with 20 fF more on each latch node.
   * - T3
     - Sizing the pull-down mirrors for 200 uA slowed the latch rise to 20 ns at sf_hot and 5.5 V, and every row still passed. The planted shared_predriver fault is missed for the same reason.
     - moderate
     - The shifter rows of T2 guard the shifter.
     - The planted fault mirror_pulldown_200u sizes both pull-down outputs for 200 uA. With the repaired hand-over this sizing is no longer a slip and no shifter row sees it, so the miss is on the open-items list.
   * - T4
     - A pulse on d shorter than the shifter and buffer can follow leaves a runt on the row line (1.53 V peak for 3 ns at tt and 5.0 V). The latch always ends in d's state.
     - moderate
     - The minimum width on wid and d is 30 ns, stated in the design notes and the datasheet.
     - Pulse bench at every corner and at vhs 3.0 and 5.5 V, pulses of 3, 8, 15, 30 and 50 ns: the 30 ns pulse must reach 90% of vhs (row min_pulse_swing).
   * - T5
     - Each channel edge dips nbias, and the benches fed ibias from an ideal source of unlimited compliance, so the recovery and the coupling between channels were not seen as they are.
     - moderate
     - Every fixture now feeds ibias from a PMOS mirror on vdd.
     - Neighbour bench at every corner: the delay shift of a channel beside one switching 10 ns earlier (rows neighbour_shift_rise and neighbour_shift_fall, within 1 ns) and the settling of nbias to 1 mV (row nbias_settle, 200 ns).
   * - T6
     - The multi-finger devices of tusk_buffer had junction areas of W x 0.29 on both drain and source, twice what a finger layout with shared diffusions gives.
     - minor
     - Areas follow the shared-diffusion finger layout, and the drawn core is simulated from its extracted layout.
     - Schematic against extracted figures in the design notes.

Review of the drawn core
------------------------

The core with its repairs, the drawn channel and bias, the model, the logic's sign-off and the datasheet were read again from their netlists, layout scripts and GDS, and copies of the benches were simulated with more probes, one corner at a time, on the extracted core unless a case says otherwise. The cases below could damage a device, hide a slip from every row or make a published figure wrong. U6 to U9 concern the model and the routed register; U6 is closed, and U7 to U9 are taken up by the work on the model that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - U1
     - The break-before-make held by about 0.1 ns. The sense inverters tripped at ng 1.58 to 1.84 V and pg 3.48 to 3.76 V at 5.5 V, where the output device still carried 10 to 14 mA, and the design notes said that each device was off before the other was released. With both final predrivers fed from one node (schematic, ff_cold, 5.5 V) both devices carried over 1 mA for about 0.17 ns and the fall charge stayed far under 10 pC, so no row saw it.
     - serious
     - Each gate is sensed by a slice of its own output device (1/8) against a weak pull of the other type, so each sense trips where its device carries 0.04 to 0.88 mA, under 1% of its current at full drive (DC sweep of the sense inverters, schematic). The dead time is timed between the gates' crossings of each device's 1 mA level, found on spare copies of the output pair in the same run. The design notes no longer say that each device is off before the other is released.
     - Rows dead_time_rise and dead_time_fall (0.5 ns or more) at every corner and at vhs 3.0 and 5.5 V on the extracted core, and with 30 mismatch samples at ff_cold and 5.5 V, where it is shortest. The planted fault shared_predriver, now drawn in the schematic and in the layout script, must fail them.
   * - U2
     - The output pair's sources reached vhs and vss through single-cut via stacks while the drains had 90 and 42 via1 cuts. At peaks of 83 and 74 mA and no stated highest toggle rate, the average current per via1 cut could reach five times the kit's rule, and dropping five of the six PMOS source stacks still passed every check.
     - serious
     - The sources of the output pair have as many via1 cuts as the drains or more (99 against 90 on the PMOS, 49 against 42 on the NMOS), with via2 and via3 arrays over the whole strap into metal3 and metal4 collectors beside the pair. The datasheet gives the highest toggle rate, 2 M edges/s a channel, for which the paths are sized.
     - An own check of the GDS (path bench of the drawn core's configuration, no corners) prints the series resistance from the devices to out, vhs and vss, against 1 ohm (rows path_out, path_vhs, path_vss), and the largest current per via cut and per um of metal at the highest rate against the technology LEF's limits at 90 C and carried to 125 C (rows path_current and path_current_125c), with known-answer tests. The planted fault outp_supply_one_cut, which leaves one cut on each source stripe, must fail path_current_125c.
   * - U3
     - The output NMOS returned to the only vss port at the far end of the cell, 7.5 ohm away over a track shared with the predrivers (4.3 ohm on vhs). A capacitance-only extraction cannot show the drop.
     - serious
     - The vss port of the channel now sits where the output NMOS's collector meets the upper vss rail, and the vhs port where the output PMOS's collector meets the vhs track, so the output current meets the rest of each supply only at its port. The old vss port at the west end is gone.
     - The same check, path by path, against 1 ohm.
   * - U4
     - The published edges were 9 to 18% fast against the same layout extracted with wire resistance, and the design notes' statement that layout moves the row-line edges by under 0.3% follows from the capacitance-only extraction.
     - moderate
     - Every extracted figure states that the sign-off extraction is capacitance-only. After the repair of U2 and U3 the edges were compared with an RC extraction of the same layout.
     - ``make edge-rc``, recorded in the recorded runs: the edge bench with the kit's RC extraction at sf_hot and fs_hot and 3.0 V beside the capacitance-only figures.
   * - U5
     - The output devices' guard rings had metal on the rail side only, the sides facing each other being 11 to 17 um of li1, and the output PMOS shared its n-well with the latch and mirror PMOS.
     - moderate
     - Each output device has a double ring contacted on all four sides, a p+ ring on vss inside an n-well ring on vhs around the NMOS and an n+ ring on vhs inside a p+ ring on vss around the PMOS, and the output PMOS has an n-well of its own, at least 2 um from the well of the shifter and the predrivers.
     - DRC and LVS of tusk_channel, and the layout picture.
   * - U6
     - The model row judged a model refitted in every run, while the shipped parameter include holds the typical corner alone (-17.3% on the rise at sf_hot, +18.4% at ff_cold, against the transistors at 3.0 V), so outp_finger_width moved no model figure.
     - serious
     - One include a corner from ``make model-params``, chosen by a define of its name; the bench compiles the committed include of its corner.
     - model_rise and model_rise_shipped at each corner and supply; outp_finger_width_model fails model_rise.
   * - U7
     - The model held its last state for an unknown d, powered up low although the channel follows its latch until vdd and ibias are present, and gave no runt for a 3 ns pulse, where the transistors reach 39% of vhs.
     - moderate
     - Unknown drive and missing supplies give an unknown row line, and a pulse too short to follow is passed as a runt or reported.
     - Open, for the work on the model that follows.
   * - U8
     - The model stepped on an external tick whose period was not checked against its step (a 0.2 ns tick doubled every delay) and cost about 12 ms of CPU per simulated microsecond per idle channel in Icarus.
     - moderate
     - An event-driven model without a tick port.
     - Open, for the work on the model that follows.
   * - U9
     - The routed token register, with the buffers that the flow adds, was never simulated, and hold was timed at ss_100C_1v60 although ss_n40C_1v60 is slower.
     - moderate
     - The logic bench and the reset test also run on the routed netlist, and the slowest Liberty is timed.
     - Open, for the work on the model that follows.
   * - U10
     - ff at 125 C with vdd 1.98 V was never run. The armed steering drain settles at 1.78 V there and is kicked to 1.92 V, and the stress bench's fall window opened before that node had settled.
     - moderate
     - Every stress window opens from a settled state, and the crossing is run.
     - ``make crossings`` with ff at 125 C, vdd 1.98 V and vhs 5.5 V, recorded in the recorded runs.
   * - U11
     - The six stress rows cannot be met as worded. At ff_cold the kit's own hd buffer takes d to 1.998 V, a node held at a rail crosses a limit equal to that rail on any kick, the 5 V drain row holds the drain to 5.5 V although the kit rates it 10.5 V, and the kit models its 1.8 V devices only to 1.95 V.
     - moderate
     - The six rows keep their limits and are marked out of reach with their three recorded attempts, and stay on the open-items list with their best figures. Settled rows judge what can still catch a slip. The datasheet states the model range of the 1.8 V devices.
     - Rows stress_settled_lv (1.98 V) and stress_settled_hv_gate (5.5 V) at every corner and at vhs 3.0 and 5.5 V, from 20 ns after each edge of d to the next, beside the six peak rows. stress_settled_hv_gate is missed by up to 47 mV at 5.5 V, where the mirror diodes and latch nodes return slowly to vhs after a branch is cut, and stands on the open-items list with three recorded attempts.

Review of the output stage as drawn
-----------------------------------

The buffer's gate sensing, the dead-time measurement, the drawn output pair and the path check were read from their netlists, layout scripts, GDS and code, and copies of the benches were simulated with current probes on every output finger, one corner at a time, on the extracted core. The kit's RC extraction of the same layout was compared with the path check. The review found the dead time real: the smaller of the two output channel currents stayed under 0.02 uA through each edge, also for pulses of 2 to 12 ns that reverse inside the dead time, vhs ramps from zero, a 0.5 V dip on vhs and vdd dropouts. The cases below made the sensing slow, a published figure wrong or a check blind.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - W1
     - The path check started on li1 and gave the diffusion contacts no resistance, although the kit's extraction rules give each licon 185 ohm on n+ and 585 ohm on p+. With the contacts counted the paths were 1.50 to 2.43 ohm, and the kit's RC extraction gave 1.81 to 2.69 ohm, against rows of 1 ohm met at 0.26 to 0.58 ohm. The same contacts made about 90% of the 5.0 to 6.6% by which the RC-extracted edges were slower.
     - serious
     - The path check prints, for each output device on each of its nets, the resistance of its diffusion contacts (the value of the kit's Magic technology file for that diffusion, divided by the contacts in parallel) and the total from diffusion to port, beside the metal path. The rows path_out, path_vhs and path_vss judge the metal from the contacts' li1 to the port; their descriptions, the design notes and the datasheet say so and give the totals (2.04 to 2.69 ohm).
     - Short tests of the path check: a stripe of known contacts with its known resistance and a technology file that is missing. ``make edge-rc``, recorded in the recorded runs beside the totals.
   * - W2
     - The resistances were read from the nominal technology LEF. With the maximum LEF the NMOS drain path was 1.048 ohm, over 1 ohm without its contacts.
     - moderate
     - Resistances from the maximum technology LEF, currents from the nominal one, and the NMOS drain strap twice as high (0.696 ohm).
     - Rows path_out, path_vhs and path_vss.
   * - W3
     - The check found contacts by tracing from the port, so a source stripe left without its via dropped out of the count and the path still passed.
     - moderate
     - Each output device's contacts are counted from its own diffusion, and a contact that the port does not reach fails the check.
     - A short test with one stripe cut off from its strap, which must fail; the planted fault outp_supply_one_cut.
   * - W4
     - The sense outputs pg_n and ng_n, held only by 0.42 um pulls, were kicked past both rails: on the rise pg_n fell to about -0.37 V, mainly through 4.67 fF between the ng and pg_n tracks, and on the fall pg_n and ng_n reached 5.73 and 5.75 V. The open-items list named only the rise.
     - moderate
     - Each ratioed sense drives a copy inverter and a second inverter, so that the stack gates hang on driven nodes, and a vss track between pg_n and ng cuts their coupling to 1.69 fF. The kick now falls on the copy inverters' outputs (0.42 V past vhs on the rise, 0.39 V below ground on the fall, 5.920 V on a 5 V device at ss_cold and 5.5 V), since the sense devices' own overlap couples each output gate's edge into its trip node.
     - The peak stress rows of the 5 V devices, on the open-items list with the cause on both edges.
   * - W5
     - The weak pulls slewed the 20 and 24 um stack gates, so the delays rose from 13.4 and 13.6 ns to 20.6 and 22.7 ns and the width error to 2.85 ns, and a 12 ns pulse on d lifted the row line only to 1.14 V at fs_hot and 3.0 V. A trial of a buffered sense gave dead times of only 0.58 and 0.68 ns.
     - moderate
     - The buffered sense of W4, sized for a dead time of about 0.8 ns at ff_cold and 5.5 V before mismatch, with pulls of 0.42/1.2 and 0.42/1.5.
     - Rows dead_time_rise and dead_time_fall with their 30-sample rows (0.825 and 0.940 ns, 0.824 ns at worst with mismatch); stretch rows delay_rise_stretch and delay_fall_stretch of 16 ns (15.93 and 15.80 ns); the pulse bench's 12 and 15 ns pulses and ``make pulse-sweep``, recorded.
   * - W6
     - The holders XMpgh and XMngh, 2 and 1 um and gated by the slow sense nodes, conducted through the whole output-gate edge against the predrivers, 1.17 and 0.95 pC an edge at ff_cold and 5.5 V.
     - moderate
     - Holders of 0.42/0.5 gated from the driven nodes, so that they hold only.
     - Row fall_charge at every corner (6.66 pC at most); a one-off run with a source in each holder's lead, recorded (0.11 pC an edge at most).
   * - W7
     - The edge bench's 0.5 ns largest step decided its figures: halving it moved the rising dead time from 1.38 to 1.28 ns and the fall charge from 6.92 to 7.41 pC.
     - moderate
     - A largest step of 0.025 ns around the edges.
     - ``make edge-step``: at ff_cold and 5.5 V, at a largest step of 0.025 ns, halving it moves no figure by more than 0.26% (at 0.05 ns the rising dead time still moved by 1.19%), recorded.
   * - W8
     - The path check's peak current of 83 mA was a constant that no bench printed, and the datasheet's vss figures no longer matched the check.
     - minor
     - The edge bench prints the output pair's peak current on each edge, and the check's constant names that run (83.50 mA, out_peak_rise_ma at ff_cold and 5.5 V); the datasheet takes the check's figures.
     - The edge bench's figures out_peak_rise_ma and out_peak_fall_ma, with their short tests; the datasheet's section on the output paths.
