TUSK datasheet
==============

TUSK is a four-channel row-line driver IP for SKY130 (sky130A). A bidirectional token register on the 1.8 V core supply selects one channel a clock slot, and the selected channel copies its pulse-width pin, at its own polarity, onto its row line. Each channel shifts the 1.8 V drive to a high side of 3.0 to 5.5 V (vhs) with a current-mirror level shifter and an adjustment pair, and drives a row line of 100 pF through 20 ohm. The adjustment pair cuts the conducting branch of the shifter once the output has switched, so an idle channel draws only leakage from vhs.

::

    ibias ──► tusk_bias ── nbias ─────────────────┬──────────┬── ... (four tails)
                                                  │          │
    clk rst_n dir tok ─►┌────────────┐ d0 ─► tusk_channel 0 ─► out0 ─ 20 Ω ─ 100 pF
    pol[3:0] wid[3:0] ─►│ tusk_token │ d1 ─► tusk_channel 1 ─► out1
              tok_rev ─►│            │ d2 ─► tusk_channel 2 ─► out2
    tok_out tok_rev_out◄└────────────┘ d3 ─► tusk_channel 3 ─► out3

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - vdd, vss
     - supply
     - core
     - core supply and common ground
   * - vhs
     - supply
     - high side
     - high-side supply of the four channels
   * - ibias
     - in
     - core
     - bias current, sunk into the IP
   * - clk
     - in
     - core
     - slot clock, the token moves on its falling edge
   * - rst_n
     - in
     - core
     - clears the token register while low, so every row line goes to its idle level
   * - dir
     - in
     - core
     - direction of the walk, 0 from channel 0 to 3 and 1 from channel 3 to 0
   * - tok
     - in
     - core
     - token input at the channel 0 end, taken while dir is 0
   * - tok_rev
     - in
     - core
     - token input at the channel 3 end, taken while dir is 1
   * - pol[3:0]
     - in
     - core
     - idle level of each row line, 0 for a low idle level and a positive pulse
   * - wid[3:0]
     - in
     - core
     - pulse gate of each channel, the row line pulses while its channel holds the token and wid is high
   * - out[3:0]
     - out
     - high side
     - row lines
   * - tok_out
     - out
     - core
     - register bit of channel 3, to tok of the next slice
   * - tok_rev_out
     - out
     - core
     - register bit of channel 0, to tok_rev of the previous slice

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
     - note
   * - vdd
     - 1.62
     - 1.8
     - 1.98
     - V
     - also the level of every logic input and output
   * - vhs
     - 3.0
     - 5.0
     - 5.5
     - V
     - above vdd once both are up
   * - temperature
     - -40
     - 27
     - 125
     - C
     -
   * - ibias
     -
     - 10
     -
     - uA
     - from a source with real compliance on vdd, a PMOS mirror of 4/4 um devices in the testbenches
   * - load of each row line
     -
     - 100
     -
     - pF
     - through 20 ohm
   * - pulse width on wid and d
     - 30
     -
     -
     - ns
     - see Minimum input pulse width
   * - edges on one row line
     -
     -
     - 2
     - million a second
     - 1 MHz of pulses, for each channel also with all four switching together (see Output paths)

Function
--------

While rst_n is low, the token register is cleared and every row line sits at the idle level set by its pol pin. After reset the register moves on each falling edge of clk. With dir at 0, channel 0 takes tok and the token walks from channel 0 to 3. With dir at 1, channel 3 takes tok_rev and the token walks from channel 3 to 0. The drive of channel i is d[i] = pol[i] xor (sel[i] and wid[i]), where sel is the one-hot token register. The selected row line therefore leaves its idle level while its wid pin is high, and the other three hold their idle levels. wid is a gate and is not sampled by clk, so the pulse on the row line is as wide as the wid pulse within the slot, and a glitch on wid reaches the row line of the selected channel.

Slices are chained tok_out to tok of the next slice and tok_rev_out to tok_rev of the previous slice. The flow times tok and tok_rev from the clk edge at the slice's own pin, so the clk edges of chained slices must arrive within 0.244 ns of each other, the hold slack of the routed register at the fast Liberty. The controller feeds tok of the first slice and tok_rev of the last. Both token outputs are register bits, so the next slice takes the token one slot after the end channel of this one, and a chain with dir at 1 walks from its last row line down to its first. On a single slice, tok_rev is tied to tok.

The walk bench checks this on the whole slice. The token walks forward with pol[3:0] = 0011 and back with 0101, each wid pin carries a pulse of its own width (100, 150, 200 and 250 ns), and a slot counts as good only when the selected row line pulses at its polarity with its own width and the other three hold their idle levels.

Minimum input pulse width
-------------------------

A pulse on wid, and so on d, that is shorter than the shifter and buffer can follow leaves a runt on the row line. The latch always ends in the state of d with both shifter branches cut, so the channel's state is safe, but the row line may not reach its level. The minimum width on wid and d is 30 ns. The table gives the peak of the row line in percent of vhs for pulses on d (extracted core, pulse bench of the sign-off run below).

.. list-table::
   :header-rows: 1

   * - pulse on d
     - sf_hot, 3.0 V (slowest case)
     - lowest at the other corners and supplies
   * - 12 ns
     - 59.8%
     - 62.7% (fs_hot, 3.0 V)
   * - 15 ns
     - 71.2%
     - 74.7% (fs_hot, 3.0 V)
   * - 30 ns
     - 96.2%
     - 97.3% (fs_hot, 3.0 V)

.. image:: pulse_peak.png

The plot gives the peak against the width of the pulse from 2 to 60 ns at sf_hot, fs_hot and ss_cold and vhs 3.0 V, the corners of the slowest edges (extracted core, ``make pulse-sweep``, Recorded runs, section Row-line peak against pulse width).

Power-up
--------

Until vdd and ibias are present, a row line follows the power-up state of its latch, which can be either level. Once both are present, the armed shifter branch of each channel whose latch disagrees with its drive flips the latch, and with rst_n held low every row line then goes to its idle level. The supplies may come up in either order.

The startup bench shows this on the whole slice with reset held and every latch seeded against its idle level, once with vdd present from the start (pol[3:0] = 0101) and once with vhs first and vdd and ibias held off for 5 us (pol[3:0] = 1010). The table gives the row lines of the second case at the end of the 5 us without vdd, where each still sits at its seeded level, opposite its idle level (extracted core, startup bench of the slice run below). After vdd and ibias arrive, all 8 row lines reach their idle levels at every corner (startup row below). With both bias currents held at 0, no seeded latch recovers and the bench reads 0 of 8 at every corner (Recorded runs, section Start-up control).

.. list-table::
   :header-rows: 1

   * - corner
     - row 0, V
     - row 1, V
     - row 2, V
     - row 3, V
   * - tt, 5.0 V
     - 5.00
     - 0.00
     - 5.00
     - 0.00
   * - ss_cold, 3.0 V
     - 3.00
     - 0.00
     - 3.00
     - 0.00
   * - ff_cold, 5.5 V
     - 5.50
     - 0.00
     - 5.50
     - 0.00
   * - sf_hot, 3.0 V
     - 3.00
     - 0.00
     - 3.00
     - 0.00
   * - fs_hot, 3.0 V
     - 3.00
     - 0.00
     - 3.00
     - 0.00
   * - idle level
     - 0
     - vhs
     - 0
     - vhs

Results
-------

Every figure below comes from the sign-off runs of ``make test`` on this design, ``signoff run signoff/tusk.toml`` and ``signoff run signoff/tusk_channel.toml``, at the corners, supplies and mismatch samples of each row. A row that both configurations hold (rise_time to fall_charge) gives the worse of the two. The corners are tt (27 C, vdd 1.8 V), ss_cold (-40 C, vdd 1.62 V), ff_cold (-40 C, vdd 1.98 V), and sf_hot and fs_hot (125 C, vdd 1.62 V), each at the process corner of its name. A row that gives no supply runs at the corner's own vhs, 5.0 V at tt, 5.5 V at ff_cold and 3.0 V at the others.

Extracted means that tusk_channel and tusk_bias are simulated from their extracted layouts, while the token register and the cells that drive the inputs are the kit's sky130_fd_sc_hd SPICE. signoff labels these runs schematic, because the kit's cells have no layout of the project's. The sign-off extraction is capacitance-only, and the recorded runs give the edge figures with the kit's wire resistance, 4.8 to 7.7% slower and with delays 3.0 to 4.0% longer at sf_hot, fs_hot and ss_cold and 3.0 V, mostly through the diffusion contacts of the output pair (Output paths). The drawn core's configuration (signoff/tusk_channel.toml) holds the five edge rows, rise_time to fall_charge, on the same extracted netlists, with DRC and LVS, the dead-time rows and the output-path rows.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - result
     - where
     - run
   * - walk_typical, good slots of 8
     - 8
     - 8
     - tt
     - walk bench, sign-off run, extracted
   * - walk_corners, good slots of 8
     - 8
     - 8
     - every corner
     - walk bench, sign-off run, extracted
   * - startup, good outputs of 8
     - 8
     - 8
     - every corner
     - startup bench, sign-off run, extracted
   * - rise_time, 10 to 90%
     - 60 ns
     - 19.21 ns
     - sf_hot, 3.0 V
     - edge bench, sign-off run, extracted
   * - fall_time, 90 to 10%
     - 60 ns
     - 15.99 ns
     - fs_hot, 3.0 V
     - edge bench, sign-off run, extracted
   * - delay_rise, d 50% to row line 50%, 3.0 and 5.5 V
     - 40 ns
     - 15.93 ns
     - sf_hot, 3.0 V
     - edge bench, sign-off run, extracted
   * - delay_fall, 3.0 and 5.5 V
     - 40 ns
     - 15.80 ns
     - fs_hot, 3.0 V
     - edge bench, sign-off run, extracted
   * - fall_charge, charge from vhs during a fall
     - 10 pC
     - 6.65 pC
     - sf_hot, 5.5 V
     - edge bench, sign-off run, extracted
   * - width_error, 200 ns pulse, 30 mismatch samples, 3.0 and 5.5 V
     - ±8 ns
     - -1.03 ns
     - tt, 3.0 V
     - width bench, sign-off run, extracted
   * - width_error_corners, 3.0 and 5.5 V
     - ±8 ns
     - -1.26 ns
     - sf_hot, 3.0 V
     - width bench, sign-off run, extracted
   * - power, 1 MHz, load energy excluded
     - 0.25 mW
     - 0.096 mW
     - tt, 5.0 V
     - power bench, sign-off run, extracted
   * - rise_time_stretch (stretch)
     - 40 ns
     - 19.21 ns
     - sf_hot, 3.0 V
     - edge bench, sign-off run, extracted
   * - idle_high_stretch, vhs current with the output high (stretch)
     - 2 uA
     - 0.22 uA
     - sf_hot, 125 C, 5.5 V
     - idle bench, sign-off run, extracted
   * - idle_low_stretch, vhs current with the output low (stretch)
     - 2 uA
     - 0.09 uA
     - sf_hot, 125 C, 5.5 V
     - idle bench, sign-off run, extracted
   * - model_rise, model against transistors, 3.0 and 5.5 V, with the committed include of each corner (model/tusk_channel_rn_params_CORNER.svh, chosen at compile time by the define TUSK_CORNER_SS_COLD, _FF_COLD, _SF_HOT or _FS_HOT, tt without one)
     - ±15%
     - -0.25% (-0.11 to -0.25% over the five corners)
     - sf_hot, 3.0 V
     - model bench, sign-off run, ``signoff sim signoff/tusk.toml model`` at each corner, model against extracted
   * - logic_bench, failed checks
     - 0
     - 0 of 517
     - tt, no corners
     - logic bench, ``signoff sim signoff/tusk.toml logic``, RTL with four models
   * - logic_reset, unknown outputs after reset
     - 0
     - 0 (RTL), 0 (gate netlist)
     - tt, no corners
     - Icarus reset test, same run
   * - flow_violations, route violations
     - 0
     - 0
     - tt, no corners
     - flow of tusk_token, ``signoff sim signoff/tusk.toml flow``
   * - flow_setup_slow, setup slack, 5% derate
     - 0 ns or more
     - 238.43 ns
     - slow Liberty
     - flow of tusk_token, same run
   * - flow_hold_slow, hold slack, 5% derate
     - 0 ns or more
     - 0.872 ns
     - slow Liberty
     - flow of tusk_token, same run
   * - flow_setup_fast, setup slack, 5% derate
     - 0 ns or more
     - 239.31 ns
     - fast Liberty
     - flow of tusk_token, same run
   * - flow_hold_fast, hold slack, 5% derate
     - 0 ns or more
     - 0.244 ns
     - fast Liberty
     - flow of tusk_token, same run
   * - headroom_tail_high and headroom_tail_low, tail current, 3.0 and 5.5 V
     - 19 to 21 uA
     - 20.02 to 20.09 uA
     - ss_cold
     - headroom bench, sign-off run, schematic steer and mirror, extracted bias
   * - width_error_skew_mismatch, 30 mismatch samples
     - ±8 ns
     - 0.52 ns
     - fs_hot, 3.0 V
     - width bench, sign-off run, extracted
   * - drive_pmos_idsat, output PMOS at vsg 3.0 V
     - 12 mA or more
     - 21.9 mA
     - sf_hot
     - drive bench, sign-off run, schematic
   * - drive_nmos_idsat, output NMOS at vgs 3.0 V
     - 12 mA or more
     - 22.4 mA
     - fs_hot
     - drive bench, sign-off run, schematic
   * - drive_pmos_ron, output PMOS on-resistance
     - 90 ohm
     - 49.9 ohm
     - sf_hot, 3.0 V
     - drive bench, sign-off run, schematic
   * - drive_nmos_ron, output NMOS on-resistance
     - 90 ohm
     - 34.8 ohm
     - fs_hot, 3.0 V
     - drive bench, sign-off run, schematic
   * - min_pulse_swing, peak of a 30 ns pulse on d
     - 90% of vhs or more
     - 96.2%
     - sf_hot, 3.0 V
     - pulse bench, sign-off run, extracted
   * - neighbour_shift_rise, delay shift beside a channel switching 10 ns earlier
     - ±1 ns
     - 0.53 ns
     - ss_cold
     - neighbour bench, sign-off run, extracted
   * - neighbour_shift_fall
     - ±1 ns
     - 0.45 ns
     - ss_cold
     - neighbour bench, sign-off run, extracted
   * - nbias_settle, nbias back within 1 mV after an edge
     - 200 ns
     - 80 ns
     - ss_cold
     - neighbour bench, sign-off run, extracted
   * - stress_lv_vgs, 1.8 V devices on an edge of d, 3.0 and 5.5 V
     - 1.98 V
     - 2.01 V, not met
     - ff_cold, 3.0 V
     - stress bench, sign-off run, extracted
   * - stress_lv_vgd
     - 1.98 V
     - 2.01 V, not met
     - ff_cold, 5.5 V
     - stress bench, sign-off run, extracted
   * - stress_lv_vds
     - 1.98 V
     - 2.02 V, not met
     - ff_cold, 3.0 V
     - stress bench, sign-off run, extracted
   * - stress_hv_vgs, 5 V devices on an edge of d, 3.0 and 5.5 V
     - 5.5 V
     - 5.92 V, not met
     - ss_cold, 5.5 V
     - stress bench, sign-off run, extracted
   * - stress_hv_vgd
     - 5.5 V
     - 5.86 V, not met
     - ss_cold, 5.5 V
     - stress bench, sign-off run, extracted
   * - stress_hv_vds
     - 5.5 V
     - 5.92 V, not met
     - ss_cold, 5.5 V
     - stress bench, sign-off run, extracted
   * - stress_settled_lv, 1.8 V devices from 20 ns after each edge, 3.0 and 5.5 V
     - 1.98 V
     - 1.98 V
     - ff_cold
     - stress bench, sign-off run, extracted
   * - stress_settled_hv_gate, 5 V gates from 20 ns after each edge, 3.0 and 5.5 V
     - 5.5 V
     - 5.547 V, not met
     - ss_cold, 5.5 V
     - stress bench, sign-off run, extracted
   * - shift_delay_rise, d 50% to lp 50%, 3.0 and 5.5 V
     - 5 ns
     - 3.84 ns
     - ss_cold, 5.5 V
     - edge bench, sign-off run, extracted
   * - shift_delay_fall
     - 5 ns
     - 3.84 ns
     - ss_cold, 3.0 V
     - edge bench, sign-off run, extracted
   * - latch_margin_rise, lp beyond the buffer's threshold, 3.0 and 5.5 V
     - 0.5 V or more
     - 1.44 V
     - fs_hot, 3.0 V
     - edge bench, sign-off run, extracted
   * - latch_margin_fall
     - 0.5 V or more
     - 1.26 V
     - sf_hot, 3.0 V
     - edge bench, sign-off run, extracted
   * - latch_margin_rise_mismatch, 30 mismatch samples
     - 0.5 V or more
     - 2.44 V
     - ff_cold, 5.5 V
     - edge bench, sign-off run, extracted
   * - latch_margin_fall_mismatch, 30 mismatch samples
     - 0.5 V or more
     - 2.50 V
     - ff_cold, 5.5 V
     - edge bench, sign-off run, extracted
   * - dead_time_rise and dead_time_fall, 1 mA levels of the two gates, 3.0 and 5.5 V
     - 0.5 ns or more
     - 0.95 ns (rise), 0.83 ns (fall)
     - ff_cold, 5.5 V
     - edge bench, drawn core's sign-off run, extracted
   * - dead_time_rise_mismatch and dead_time_fall_mismatch, 30 mismatch samples
     - 0.5 ns or more
     - 0.94 ns (rise), 0.83 ns (fall)
     - ff_cold, 5.5 V
     - edge bench, drawn core's sign-off run, extracted
   * - delay_rise_stretch and delay_fall_stretch (stretch), 3.0 and 5.5 V
     - 16 ns
     - 15.93 ns (rise), 15.80 ns (fall)
     - sf_hot and fs_hot, 3.0 V
     - edge bench, drawn core's sign-off run, extracted
   * - path_out, output drains to the out port, metal from the contacts' li1 (totals from the diffusion under Output paths)
     - 1 ohm
     - 0.70 ohm
     - no corner
     - path check of the GDS, drawn core's sign-off run
   * - path_vhs, output PMOS sources to the vhs port
     - 1 ohm
     - 0.47 ohm
     - no corner
     - path check, same run
   * - path_vss, output NMOS sources to the vss port
     - 1 ohm
     - 0.74 ohm
     - no corner
     - path check, same run
   * - path_current, largest share of the technology LEF's current limits at 90 C, 2 M edges/s
     - 1
     - 0.64
     - no corner
     - path check, same run
   * - path_current_125c, the same against the limits carried to 125 C
     - 1
     - 0.57
     - no corner
     - path check, same run

The rows from headroom_tail_high on are the project's own, from the design reviews. Of the stress rows, only stress_settled_lv is met, and Device stress below gives their causes and figures.

Device stress
-------------

The kit models its 1.8 V devices for drain, gate and body voltages up to 1.95 V, which is below the specification's highest vdd of 1.98 V. At vdd 1.98 V, a 1.8 V device with vdd across two of its terminals sees 30 mV more than its models cover, however quiet the circuit is. The stress rows hold the devices to the supplies instead.

.. list-table::
   :header-rows: 1

   * - device
     - gate
     - drain to source
     - body to source
     - source
   * - nfet_01v8, pfet_01v8
     - 1.95 V
     - 1.95 V
     - 1.95 V
     - SkyWater SKY130 PDK documentation, Device Details
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 5.5 V
     - 10.5 V (models to 11 V)
     - 5.5 V
     - SkyWater SKY130 PDK documentation, Device Details

The stress bench reads every MOS device of one channel and the bias from the simulated netlist and takes the voltage between its terminals from the rawfiles of three runs. Each edge of d has a 90 ns window stepped at 10 ps at most, which opens from the operating point of the level of d before the edge. The settled run holds each level of d for 30 us, long enough for the armed steering drain to reach its DC level of 1.78 V at ff, 125 C and vdd 1.98 V, and is read from 20 ns after each edge of d to the next. At that corner each window's starting state agrees with the settled run's state before the same edge within 0.15 mV (extracted core). The edge rows (stress_lv_vgs to stress_hv_vds) take the largest gate-source, gate-drain and drain-source voltage over the windows. The settled rows take the largest voltage between any two of gate, source, drain and body of a 1.8 V device, and the largest gate-source or gate-drain voltage of a 5 V device, over the settled intervals. A settled device between a rail and ground sees exactly that rail, which equals the limit, so the settled run is solved with a relative tolerance of 1e-5 and its figures are given to 0.1 mV.

The table gives the largest figures at each corner (extracted core, stress bench of the sign-off run), and at ff, 125 C and vdd 1.98 V, which no sign-off corner covers (``signoff sim -j 2 --out build/runs/stress_ff125 --corner ff_cold --at temp=125 signoff/tusk.toml stress``).

.. list-table::
   :header-rows: 1

   * - corner
     - vhs
     - 1.8 V devices on an edge
     - 5 V devices on an edge
     - 1.8 V devices settled
     - 5 V gates settled
   * - tt
     - 3.0 V
     - 1.843 V
     - 3.317 V
     - 1.8000 V
     - 3.0336 V
   * - tt
     - 5.5 V
     - 1.843 V
     - 5.884 V
     - 1.8000 V
     - 5.5413 V
   * - ss_cold
     - 3.0 V
     - 1.677 V
     - 3.359 V
     - 1.6204 V
     - 3.0418 V
   * - ss_cold
     - 5.5 V
     - 1.677 V
     - 5.920 V
     - 1.6204 V
     - 5.5467 V
   * - ff_cold
     - 3.0 V
     - 2.020 V
     - 3.317 V
     - 1.9800 V
     - 3.0395 V
   * - ff_cold
     - 5.5 V
     - 2.020 V
     - 5.865 V
     - 1.9800 V
     - 5.5305 V
   * - sf_hot
     - 3.0 V
     - 1.656 V
     - 3.291 V
     - 1.6200 V
     - 3.0262 V
   * - sf_hot
     - 5.5 V
     - 1.656 V
     - 5.850 V
     - 1.6200 V
     - 5.5368 V
   * - fs_hot
     - 3.0 V
     - 1.663 V
     - 3.298 V
     - 1.6200 V
     - 3.0190 V
   * - fs_hot
     - 5.5 V
     - 1.663 V
     - 5.874 V
     - 1.6200 V
     - 5.5278 V
   * - ff, 125 C, vdd 1.98 V
     - 5.5 V
     - 2.013 V
     - 5.835 V
     - 1.9800 V
     - 5.5299 V

On the edges of d, d and its local inverse dn ring a few tens of millivolts past the rails and take the 1.8 V devices of tusk_steer past 1.98 V at vdd 1.98 V. The kit's buffer that drives d takes it to about 2.00 V at ff_cold with no help from the channel, so a limit equal to vdd cannot be met on an edge. At vhs 5.5 V the output gates' edges couple into the trip nodes of the gate sensing through the sense devices' own overlap, and the trip edges into the copy inverters' outputs: on the rise of d pg_copy is lifted about 0.42 V above vhs, so XMdpn and XMcpn of tusk_buffer see up to 5.92 V at ss_cold, and on the fall ng_copy is taken about 0.39 V below ground, so XMdnp and XMcnp see up to 5.89 V there. The six edge rows carry the review's judgement that they are out of reach, with three recorded attempts each, and stay on the open-items list with their figures. Settled, the 1.8 V devices see no more than vdd. The 5 V gates see up to 47 mV more than vhs from 20 to about 120 ns after an edge, where the mirror diode pb and the latch nodes stand above vhs and come back only through their weak holders, so stress_settled_hv_gate is not met at 5.5 V. Once they are back, no 5 V gate sees more than vhs.

Edge time against high-side supply
----------------------------------

.. image:: edge_vhs.png

The rise and fall times at the row line fall with vhs, because the output pair's gate drive rises with it. The slowest rise is at sf_hot and the slowest fall at fs_hot, both at 3.0 V, with 19.2 and 16.0 ns against the limit of 60 ns (extracted core, capacitance only). The plot is made by ``make edge-sweep``, which runs the edge bench of the extracted core at tt, sf_hot and fs_hot over vhs 3.0 to 5.5 V in 0.5 V steps (Recorded runs, section Edge time against high-side supply).

Area and layout
---------------

tusk_channel and tusk_bias are drawn in Magic from the kit's device generators, with a guard ring around each 5 V device and the high-side n-well apart from the vdd well. The output pair is drawn as an I/O driver. Each output device sits in a double ring contacted to metal on all four sides, a p+ ring on vss inside an n-well ring on vhs around the NMOS, and an n+ ring on vhs inside a p+ ring on vss around the PMOS, whose n-well is its own, 2 um from the other high-side well. A slice holds one tusk_bias and four tusk_channel cells. The token register (16 sky130_fd_sc_hd cells) is not counted in the table.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - devices
     - DRC
     - LVS
   * - tusk_channel
     - 90.6 x 62.2 um
     - 5630.6 um2
     - 67
     - clean
     - match
   * - tusk_bias
     - 25.8 x 18.3 um
     - 472.0 um2
     - 7
     - clean
     - match

The areas are the goals of the drawn core's configuration, and the checks are Magic's and KLayout's DRC decks and Magic and Netgen for LVS (``signoff run signoff/tusk_channel.toml --only drc,lvs,pex,goals``).

The pictures show tusk_channel, with the shifter's NMOS and PMOS rows at the bottom and the buffer above, the output pair at the right edge, and tusk_bias. They are rendered from the GDS of ``make layout`` by ``make layout-png``.

Output paths
------------

The sources of the output pair are strapped on metal2 with via1 on every source stripe, and via2 and via3 arrays over the whole strap lift them to collectors on metal3 and metal4. The vhs and vss ports sit where each collector meets the rest of its supply, beside the output device, so that the output current never flows in the rails of the predrivers and the shifter. The drains reach the out port on metal2 and metal3 through a bus at the cell's east edge; the NMOS drain strap is twice as high as the first drawing, which brought its metal path under 1 ohm on the maximum technology LEF.

The sign-off extraction is capacitance-only, so these paths are held small by construction and measured by the path check (``benches/path_check.py``, bench path of ``signoff/tusk_channel.toml``). It reads the GDS and counts each output device's diffusion contacts from its own diffusion: each licon counts at the value that the kit's Magic technology file gives its diffusion in its first extraction style (185 ohm on 5 V n+, 585 ohm on 5 V p+), and the contacts of one device on one net are in parallel. A contact that the port does not reach fails the check. From the contacts' li1 it solves the resistance of the net's metal to the port label on a grid, with via resistances per cut, taking the sheet and via resistances from the kit's hd technology LEF at its maximum and the current limits from the nominal one. The current is the charge of an edge, 100 pF at 5.5 V, times the rate of edges on one row line, 2 million a second, which is 1.1 mA. This counts every edge on every path, so it is twice the average that vhs and vss carry. The RMS current is bounded by the square root of that average times the 83.50 mA peak of the output pair, out_peak_rise_ma of the edge bench on the extracted core at ff_cold and 5.5 V. The LEF gives its limits at 90 C. They are carried to 125 C by Black's equation with 0.9 eV and a current exponent of 2, which leaves 0.282 of each average limit. The local current of every grid cell at least 0.1 um on a side counts, so crowding at the port label and at the ends of the straps is included, while the slivers of a few nm where two shapes meet are left out.

The rows judge the metal, from the contacts' li1 to the port. The contacts are most of each path's resistance and are printed beside it, with the total from diffusion to port.

.. list-table::
   :header-rows: 1

   * - path
     - contacts
     - contacts in parallel
     - metal, li1 to port (row)
     - total, diffusion to port
     - largest share of a 90 C limit
     - largest share at 125 C
     - where
   * - out, from the PMOS drains
     - 290 on p+
     - 2.017 ohm
     - 0.674 ohm
     - 2.691 ohm
     - 0.40
     - 0.36
     - metal3 bus, RMS 6.0 mA/um
   * - out, from the NMOS drains
     - 138 on n+
     - 1.341 ohm
     - 0.696 ohm
     - 2.036 ohm
     - 0.37
     - 0.32
     - metal1, RMS 2.2 mA/um
   * - vhs, from the PMOS sources
     - 319 on p+
     - 1.834 ohm
     - 0.474 ohm
     - 2.308 ohm
     - 0.47
     - 0.42
     - metal4 at the port, RMS 7.1 mA/um
   * - vss, from the NMOS sources
     - 161 on n+
     - 1.149 ohm
     - 0.738 ohm
     - 1.887 ohm
     - 0.64
     - 0.57
     - metal1 of the source stripes, RMS 3.9 mA/um

Each metal path is held to 1 ohm (5% of the row resistor) and each share to 1, at 90 C and at 125 C, by the rows path_out, path_vhs, path_vss, path_current and path_current_125c (``signoff sim signoff/tusk_channel.toml path``, on the GDS of ``make layout``). path_out takes the worse of the two drains, 0.696 ohm. From diffusion to port, the PMOS side of the row line sees 5.0 ohm of contacts and metal (out and vhs) and the NMOS side 3.9 ohm (out and vss), in series with the 20 ohm row resistor; these contacts are the main cause of the slower edges that the kit's RC extraction gives (Recorded runs, section Edge time with wire resistance). Each channel's paths carry only its own current as long as the slice feeds each channel's vhs and vss ports from its collectors, so four channels switching together may each run at the same rate, and the slice's collectors carry four times 1.1 mA.

.. image:: tusk_channel_layout.png

.. image:: tusk_bias_layout.png
