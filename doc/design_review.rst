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
