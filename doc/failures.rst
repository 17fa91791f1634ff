Design failures
===============

Each entry gives what was seen in simulation, its cause and the fix that is in the design now. The level-shifter entries were seen in design-time decks of the shifter alone (schematic), which are not kept in the project. The sign-off benches run the fixed design.

Re-armed branch undoing the flip
--------------------------------

As lp rose, the newly armed branch's cascode drain charged from 0 V through its mirror diode, and the falling ln pulled that diode node down through the gate-drain capacitance of the 20 um mirror output. Both fired the wrong mirror, so lp rose to about 2.4 V and fell back, and 3.5 pC was drawn from vhs. A cross-coupled pair of 4/0.5 PMOS devices in tusk_mirror now holds the idle diode node at vhs while the other branch conducts.

Idle current of 1.6 to 8 uA
---------------------------

A mirror diode node left near threshold leaked through its outputs, whose drains sit several volts lower, and drain-induced barrier lowering multiplied the leakage. The cross-coupled pair could also latch a diode node there. An always-on 0.42/10 PMOS on each diode node now supplies the leakage of the armed branch, so the mirrors stay off, and the idle current of one shifter fell to 2 to 21 nA at 125 C.

Branch cut before lp had risen
------------------------------

With 200 uA pulling ln down, ln reached the cut level of the series device (about 1.3 V) while lp was still near 1 V, so the latch was left half flipped. The NMOS pull-down mirror was cut to 2x the diode (80 uA), and the rising and falling shifter delays still agree within 0.61 ns at sf_hot and fs_hot.

Gate kick on the steering drain
-------------------------------

The d edge coupled through the steering device onto its floating drain and took it to 2.07 V with vdd at 1.62 V. The steering devices were shrunk from 2/1 to 1/0.5, which brings the peak to 1.62 V.

Token netlist outputs reported as undriven
------------------------------------------

Yosys's check flagged the register's outputs as undriven, because the kit cells were unknown to it and it could not tell their outputs. The synthesis script now reads the Liberty file with read_liberty -lib first. It also splits nets before the final clean-up, because an alias assign of two register bits was left in the netlist otherwise.

Every device placed twice
-------------------------

The second run of a layout script loaded the top cell that the first run had left in the build folder and placed every device again on top of it, 99 instances in place of 47, and the shifted copies shorted every port to the substrate. The scripts now delete the old cells in their build folder before they start.

Gaps between high-side wells
----------------------------

The buffer's PMOS are centred over their NMOS partners, which left gaps of 0.2 to 1.4 um between their n-wells, below the 2 um that the kit asks between high-side wells. One n-well rectangle now covers rows 2 and 3, so all high-side PMOS share a single well on vhs.

Sense nodes of the output buffer past the rails
-----------------------------------------------

At vhs 5.5 V and every corner, the NMOS-gate sense node of tusk_buffer rose to 6.51 V on a falling edge and the PMOS-gate sense node fell to -0.92 V on a rising edge, so the weak sense inverters saw 6.55 V from gate to drain and their drain junctions were forward-biased (schematic, stress bench on the earlier buffer, which reads 6.54 V at ff_cold). The sensed input of each final predriver drove the 20 to 24 um series device next to the output gate. That device was still on while the output gate swung, and its channel coupled the swing into a sense node held only by a 1 to 2 um device. The series pairs now have the sensed device on the rail side and the driver's input next to the output gate, so the sensed channel stays at its rail. At 5.5 V the stress bench now shows the buffer's devices (its input inverter aside, whose gate is the latch node) at 5.54 to 5.60 V from gate to source or drain at every corner, and no sense node more than about 50 mV past a rail, with the edge figures unchanged or faster and the fall charge 0.06 to 0.10 pC lower. The sensed device now turns off into the floating stack node on the edge that sets no timing, which steps that node about 0.5 V past its rail (6.05 V from drain to source on XMngp at ff_cold and 5.5 V). Holders on a_n (6/0.5 on the PMOS stack, 2/0.5 on the NMOS stack) now bring the step to about 0.2 V (5.70 V at ff_cold and 5.5 V) for 0.1 ns more delay and 0.1 pC more fall charge. Holders gated by the opposite output gate held the node tighter (5.71 V at 4 um, below the latch nodes' figure at 10 um) but let the NMOS gate rise before the PMOS gate was high, and raised the fall charge at tt and 5.5 V from 3.8 to 5.3 pC, so they were not kept (schematic, stress and edge benches at ff_cold and tt).

Branch cut before lp had crossed the buffer's threshold
-------------------------------------------------------

With 20 fF more on each latch node, about what drawn wiring adds, the shifter took 13.5 ns on the rise at sf_hot and 3.0 V instead of 1.2 ns. The series device of branch A had its gate on ln, which fell to its cut level before lp had risen, so the weak latch finished the flip. At 5.5 V the same crawl showed as a latch rise of 8 to 14 ns. Each branch now has a second series device whose gate follows the buffer's own input inverter, so a branch stays on until lp has crossed the buffer's threshold (1.38 ns with the extra 20 fF, ``make shifter-wire``, schematic).

Idle mirror fired by the re-armed branch
----------------------------------------

After a rising edge the newly armed branch charged its cascode drain from ground through the idle mirror diode, its pull-down diode node rose to about 1 V with nothing to discharge it, and the pull-down output held lp at 2.80 V against a buffer threshold of 2.61 V at ff_cold and 5.5 V. A small device gated from the steering side now holds the pull-down diode of the branch whose side is off at ground. The latch rise at ff_cold and 5.5 V fell from 3.7 to 1.0 ns, and lp settles 2.9 V above the threshold there (edge bench, schematic).

Latch nodes below ground
------------------------

The stress bench shows ln and lp falling to about -0.2 V for a fraction of a nanosecond on the edges of d at 5.5 V, so the latch PMOS and the buffer's input inverter see up to 5.7 V from gate to source or drain. The steering side that switches off kicks its cascode drain below ground, and the series device and the new pull-down holder carry the step onto the latch node and the pull-down diode. The entry on diode and latch nodes kicked past the rails, below, gives what was changed and what remains.

Two drops of one net 0.4 um apart
---------------------------------

When the output buffer's predrivers were redrawn with the pull-up stack device next to the NMOS gate, that device's drain and the pull-down's drain both dropped to the ng track, 0.395 um apart. Both decks flagged the pair of via3 and the notch in metal3 between them (via3.2, m3.2), which the script's own check does not see because it compares different nets only. The pull-down's drop now sits at the same x as the stack device's, so the two share one via.

Diode and latch nodes kicked past the rails
-------------------------------------------

On the extracted core at ff_cold and 5.5 V the stress bench read 5.66 V from gate to source on XM21 of tusk_mirror, 5.73 V from gate to drain and 5.82 V from drain to source on XM10 (``signoff sim signoff/tusk.toml stress --corner ff_cold --at vhs=5.5``). As d fell, the holder XM20 turned off and left its gate step on nb, which fell to -0.24 V. The firing diode pb then fell 0.8 V in 0.3 ns, and the gate-drain capacitance of XM10 took nb to -0.32 V and that of XM9 took the low latch node ln to -0.17 V. The extraction showed a second path as well, since the nb track ran 1 um from the d track over 24 um and took 2.2 fF from d, and the pa track beside dn took 3.7 fF from it.

Three changes were tried on each cause. The figures are for ff_cold and 5.5 V, from the same command, on the schematic (``--schematic``) or the extracted core as stated.

- A dummy of each holder on its diode node, gated in the opposite phase, brought nb from -0.17 to -0.02 V on the schematic but only from -0.24 to -0.20 V on the extracted core, where dn rises 0.1 to 0.3 ns after d has fallen. It was kept because of the last change in this list.
- Moving the latch node tracks beside d and dn (lp next to d, ln next to dn) brought nb to -0.09 V and kept pa at vhs on the extracted core, with 5.66 V as the largest figure. It also coupled 6.3 fF from lp into d and raised the largest 1.8 V figure from 2.02 to 2.08 V, so it was dropped.
- One more channel track, with nb on the top track and a vss track between dn and the diode tracks, brought nb to -0.07 V (5.57 V on XM10) and kept pa at vhs on the extracted core. This was kept. Redrawn without the dummies, the same layout let nb fall to -0.17 V at the step of pb (5.67 V on XM10). The dummies work there through their gate wiring beside nb as much as through their channels.
- Shortening the latch NMOS from 0.42/4 to 0.42/1 brought ln from -0.21 to -0.13 V on the schematic. At 1/0.5 ln reached -0.045 V on the schematic and -0.04 V on the extracted core, and this was kept. The extracted shifter then takes 3.74 ns on the rise and 4.22 ns on the fall at ss_cold and 3.0 V (edge bench, nominal devices), where the fall took 4.60 ns before. The rise is slower because lp can only rise once ln has fallen, from 1.25 to 1.54 ns there on the schematic.
- The faster flip let the re-armed branch charge ca under XM1 so quickly that a_nn was lifted to 5.80 V through the gate of XM1 (schematic). XM1 and XM7 at 0.42 um brought it to 5.64 V and were dropped. The a_nn inverter at 4/2 instead of 1/0.42 keeps a_nn within 0.05 V of its rails on the extracted core, and this was kept.

After these changes the stress figures on the extracted core are 5.64, 5.63 and 5.65 V for gate-source, gate-drain and drain-source. The first two come from the holders XMngk and XMpgk of tusk_buffer. The third is set by XM1 and XM21, which see pa at vhs against ca, which the steering side kicks to -0.15 V as d falls. The diode and latch nodes keep a residue, nb -0.07 V, ln -0.04 V and lp 0.04 V over vhs, so the rows whose limit equals the rail still fail on them. The dummy can act only after dn rises, so the first 50 to 90 mV of the holder's step on nb remain, and the residue on ln scales with the on-resistance of the latch NMOS, so a smaller one needs a wider device and a slower rise.

Inverse of d past vdd
---------------------

At ff_cold and vhs 5.5 V the stress rows of the 1.8 V devices read 2.018 V from gate to source, 2.016 V from gate to drain and 2.024 V from drain to source (extracted core, ``signoff sim signoff/tusk.toml stress --corner ff_cold --at vhs=5.5``). As d rose, its edge coupled through the inverter's gate-drain capacitance and 1.6 fF of wiring into the local inverse dn, and only the 0.84/0.15 PMOS held dn at vdd until the NMOS turned on. dn peaked at 2.024 V, seen by XM2 of tusk_steer from drain to source and by XM5 from gate to drain. The gate-source figure was XM1 with d at -0.038 V after its fall.

A limit equal to vdd can be approached but not met. A node held at a rail crosses it whenever the input of the stage that holds it moves, by about the coupling current times the holding device's on-resistance. The device's own coupling grows with its width as its resistance falls, so widening it lowers the crossing only towards a floor. Alone with 25 to 100 fF of load at ff_cold, the kit buffer that drives d takes d 21 to 9 mV above vdd as it starts to fall, and an inverter of 1 to 16 times the minimum size leaves its own output 14 to 25 mV above vdd with no wiring at all (schematic, design-time deck with a 5 ps step). No sizing of the channel brings a device on d or dn to 1.98 V at vdd 1.98 V, and the best figure is about 2.00 V.

The stress bench steps by at most 50 ps, and a node that falls in one or two steps rings by a step in the trapezoidal solution. The -0.038 V of d is such a ringing. With a 10 ps step the same extracted netlist shows d no lower than -1 mV after its fall, while the peak of dn reads 2.038 V instead of 2.024 V (design-time copy of the stress run). The stress bench now keeps each edge in a 90 ns window stepped at 10 ps at most, and the figures in the entries that follow were taken before that change.

Four times wider inverse of d (kept)
------------------------------------

XM1 of tusk_steer went from 0.84 to 3.36 um and XM2 from 0.42 to 1.68 um, each still one finger in its old place, so the cell kept its area of 4519 um2. The three figures fell to 2.007, 2.006 and 2.013 V, set by XM5 and XM2 at the rise of d (extracted core, stress bench at ff_cold and 5.5 V), and to 2.013, 2.012 and 2.021 V with a 10 ps step. The figures are the same at vhs 3.0 V. At ss_cold and 3.0 V the falling shifter delay went from 4.60 to 4.26 ns with the faster dn, and the rising one from 2.79 to 2.86 ns with the heavier d (extracted core, ``signoff sim signoff/tusk.toml edge --corner ss_cold --at vhs=3.0 --samples 0`` before and after). Every edge row holds at ff_cold and 5.5 V, over 10 mismatch samples too, and the width error at fs_hot and 3.0 V is 2.04 ns, 2.22 ns at most over 30 mismatch samples (extracted core, the edge bench with ``--samples 10`` and ``signoff sim signoff/tusk.toml width --corner fs_hot --at vhs=3.0``). The 5 V figures at 5.5 V rose by at most 6 mV, to 5.668, 5.735 and 5.825 V.

Eight times wider inverse of d (dropped)
----------------------------------------

With XM1 at 6.72 um and XM2 at 3.36 um the gate-source and gate-drain figures fell to 2.000 and 1.999 V, but the drain-source figure stayed at 2.013 V, now from dn ringing below ground after the rise of d (extracted core, stress bench at ff_cold and 5.5 V). The taller PMOS made row 1 2.35 um taller, 183 um2 more area, and left a metal3 piece under the minimum area. The change was not kept.

Wiring of d and dn apart (dropped)
----------------------------------

The drops of dn from the drains of XM1 and XM2 were moved 0.2 and 1.2 um further from the gate drops of d, and the dn track was run past the end of the d track so that the PMOS's drop no longer crosses it. The extracted coupling between d and dn fell from 1.36 to 1.01 fF. The gate-source and gate-drain figures fell to 2.005 and 2.004 V, but the drain-source figure rose to 2.014 V, again from the ringing of dn below ground in the bench's 50 ps step (extracted core, stress bench at ff_cold and 5.5 V). With a 10 ps step the largest figure falls from 2.021 to 2.018 V. The change was not kept, since the row's figure rose.

Layout fault refused by the script's own check
----------------------------------------------

The planted layout fault strapped the output PMOS's sources and well ring to the vdd track in place of the vhs track. After the mirror's diode nodes got a track of their own, the vdd track lies lower in the channel, and the slipped straps crossed the metal3 drops of dn, nb, lp and ln. The script's spacing check then stopped the build, so the fault was no catch for LVS (CI run of this session, error under faults of `signoff run signoff/tusk_channel.toml`). The slip is now the output PMOS's gate dropped to the ng track in place of the pg track, which draws clean and is caught by LVS (`signoff run signoff/tusk_channel.toml --only faults`).

Stress windows opened before the channel had settled
----------------------------------------------------

The stress bench ran its fall window from 290 ns after the rise of d. The armed steering drain had then reached 1.62 V of its DC level of 1.78 V at ff, 125 C and vdd 1.98 V, and the pull-down diode na of tusk_mirror still stood at 0.21 V at sf_hot and 5.5 V. The armed drain creeps up through leakage for about 20 us after an edge, and na decays towards ground more slowly still at the cold corners. Each edge window now opens from the operating point of the level of d before it, and a settled run holds each level for 30 us. At ff, 125 C and vdd 1.98 V the armed drain is kicked from 1.78 to 1.92 V (extracted core) and 2.01 V (schematic). From ground, na is kicked to -0.27 V by the fall of d, so XM4 of tusk_mirror sees 5.76 V between its gate (pa, at vhs) and na and 5.77 V between vhs and na at sf_hot and 5.5 V, where the old window read 5.63 V (extracted core, ``signoff sim signoff/tusk.toml stress --corner sf_hot --at vhs=5.5`` with the old and the new bench).

5 V gates above vhs after an edge
---------------------------------

From 20 to 30 ns after each edge of d, the mirror diode pb and the latch nodes lp and ln stand up to 48 mV above vhs at 5.5 V, so XM9, XM10 and XM14 of tusk_mirror and the latch PMOS see up to 5.55 V from gate to source or drain (ss_cold, extracted core, stress run of the datasheet). The nodes come back within vhs 70 to 120 ns after the edge, through the 0.42/10 keeper on pb and the 0.42/4 latch PMOS, which are the only devices that pull them down towards vhs once the firing branch is cut. The 10 ps edge windows show the same levels as the settled run within 0.3 mV over the 80 ns that they share, so the tail is no artefact of the settled run's coarser step.

The cause was found in design-time copies of the settled run on the extracted core at tt and 5.5 V, with the edges 1 us apart and every node saved. After the rise of d, branch A is cut at a_nn about 5 ns after the edge, and pa then comes back to vhs only through XM13 and the tail of its own diode, from 4.3 V at 6 ns to 5.1 V at 20 ns. While pa rises, the cross-coupled XM15 lets go of pb, and the rise of pa reaches pb through the 5.1 fF between the adjacent pa and pb tracks and the gate-drain capacitance of XM15 and XM16, and reaches lp through that of the 20 um XM3. pb stands 42 mV and lp 20 mV above vhs at 20 ns. After the fall, pb comes back in the same way and lifts ln by 13 mV through XM9. With the 5.1 fF taken out of the copy, pb rose only 15 mV. Once a branch is cut, the diodes and the high latch node are held towards vhs only by devices that the next flip must overcome, the 0.42/10 keepers (about 200 kOhm) and the latch PMOS (79 kOhm at 0.42/4), with time constants of 6 to 20 ns. The row's figure is rounded to 0.1 mV against a limit equal to vhs, so any lift that reaches these nodes after about 5 ns stays above the limit at 20 ns.

Three changes were tried, and none was kept. The first was tried in copies of the extracted core with the devices edited into it, the other two were drawn, extracted and run with ``signoff sim -j 2 signoff/tusk.toml stress --at vhs=5.5``.

- Each diode was held at vhs from the cut of its branch, XM16 regated from pb to a_n and XM15 from pa to a_p. lp and ln then came up to vhs from below, but the diode that is let go was lifted by the return of the other one and by the end of the latch node's rise, pb by 25 mV after the rise and pa by 28.5 mV after the fall. The figure went from 5.5419 to 5.5275 V at tt, and the peak gate-source figure from 5.637 to 5.731 V. It was dropped.
- A third inverter a_q after a_nn cut branch B (XM7) and gated the pb holder XM15, XM16 held pa from a_nn, a fourth inverter a_r followed a_q, a 2/0.5 dummy on each diode, gated by a_q on pa and by a_r on pb, left each diode below vhs after it was let go, and the latch PMOS were 0.42/1. Six devices more took the channel from 4543 to 5343 um2, DRC and LVS clean. The figure fell to 5.5002 V at tt and ss_cold and 5.5001 V at sf_hot, but at ff_cold and fs_hot the operating point of the rise window settled at a metastable state, lp at 2.65 V (the buffer's threshold), pb at 4.46 V and XM15 half open from a_q at 4.1 V, so the bench stopped because the row line did not start at 0 V. In transient that state falls to the right one within 10 ns. The largest peak figure was 5.90 V, from a_q lifted past vhs by a_nn on the track beside it. With the latch PMOS at 0.42/2, a_q on a track of its own and XM16 at 2/0.5, the figure was 5.5006 V at tt and 5.5005 V at sf_hot, the peak 5.77 V, and the operating point stalled at ss_cold, ff_cold and fs_hot. It was dropped.
- XM15 at 0.42/4 cannot stall branch B in DC, and the operating point was right at all five corners (0.42/2.5 still stalled at ff_cold). pb then came back over about 20 ns after the fall and lifted ln again, to 5.5010 V at ff_cold and 5.5159 V at sf_hot. The peak gate-drain figure rose from 5.651 to 5.73 V, so this was dropped too. In a copy of that extraction, a strong pb holder gated by an inverter of ln, with XM15 back on pa, kept the operating point right at all five corners and read 5.5001 to 5.5002 V, but the buffer holder XMpgk read 5.67 V from gate to drain, where 5.651 V is the worst today. It was not drawn.

The channel is as before these attempts. A timed holder on the diodes brings the settled level to within 0.2 mV of vhs, but every holder that a chain signal gates is half open when the chain sits at the buffer's threshold, which gives the latch a DC state that the operating point can find. Design-time copies of the benches must read the sign-off's .spiceinit (ngbehavior=hsa), since without it the operating point of the same netlist found the right state.

Contacts at the corners of a ring with metal on every side
----------------------------------------------------------

With the kit's generator asked for vias on all four sides of a guard ring at full length, the side rows of mcon met the top and bottom rows at the corners, 0.14 um apart against the 0.19 um rule, and left metal1 slivers narrower than 0.14 um there (Magic and KLayout DRC). The side rows of the output devices' own rings are now drawn at 80% of their length, which keeps every side contacted.

Outer rings of the output pair too close to other taps
-------------------------------------------------------

The first outer rings failed the 0.76 um spacing between a 5 V n+ tap in an n-well and a p+ tap: the NMOS's n-well ring against its own p+ ring, and the PMOS's p+ ring against the n+ rings of rows 2 and 3 and of the sense PMOS beside it (Magic DRC, 180 to 316 places). The n-well ring now lies 0.9 um outside the NMOS's p-well, and the PMOS's p+ ring sits 0.3 um above the rail line of row 3 with 0.5 um more room to the west and east.

Dead time from switched pulls and restoring inverters
----------------------------------------------------

The first sensing that gave a real dead time had, on each gate, a copy of part of its output device (one 8 um NMOS finger, two 10 um PMOS fingers) against a pull of 0.84/16 or 0.42/16 behind a switch on a_n, a reset on a_n and two restoring inverters, 16 devices in all, and took the channel to 7394 um2. Its trips lay under 1% of the output current, but the pulls carry about a fifth of their 5.5 V current at 3.0 V, so the PMOS was released about 18 ns after the NMOS had turned off there. A 30 ns pulse on d then peaked at 65.8% of vhs at sf_hot and 59.6% at fs_hot, both at 3.0 V, against the 90% of min_pulse_swing, and the delays rose to 34.9 ns (extracted core, ``signoff sim -j 2 signoff/tusk_channel.toml edge`` and the pulse bench). A faster variant (a 16 um slice, an NMOS switch and a keeper) reached 88.9% but tripped at 1.32 mA, 1.7% of the NMOS current. The design was dropped for the two-device sense inverters below, and the notes that follow, down to the pull too weak near the trip, were met on its way.

Sense node kicked by the switch of its pull
-------------------------------------------

With the long pull itself gated by a_n, its channel charge was dumped onto the sense node at each edge of a_n, which took the pg sense node to -0.4 V and put 6.0 V on its inverter at ff_cold and 5.5 V (schematic, stress bench). The pull was made a long device with its gate at a rail behind a minimum switch on a_n, so that the switch kicked a node that the long device held.

Sense node kicked by its own gate
---------------------------------

The last volt of ng and pg passed in tens of picoseconds and coupled through the sense device onto its weakly held drain, -0.42 V on the ng sense node and 5.91 V on the pg one at ff_cold and 5.5 V (schematic). The turn-off predrivers of the output gates were cut from 20 to 6 um (pg) and from 8 to 2 um (ng), and the weak device of each first inverter was made long, so that its gate held the sense node.

Fall charge over 10 pC on the extracted core
--------------------------------------------

The pg sense node falls more slowly on the extracted core, and its first inverter conducted through both devices meanwhile, 10.2 pC at sf_hot and 5.5 V. The inverter's NMOS was made 1/4, which brought the fall charge there to 8.49 pC.

Pull node past vhs on the extracted core
----------------------------------------

a_n rose slowly enough to couple through the switch of the ng pull onto both of its nodes, which took the pull node to 5.70 V at ss_cold and 5.5 V (stress bench, extracted core). The long device was made 0.84/16, so that its channel held the pull node, and the reset of the sense node 2 um, so that it pulled both nodes down while a_n rose.

Input node kicked by the stack of the PMOS predriver
----------------------------------------------------

A faster second inverter on the ng sense turned the series device of the PMOS predriver on faster, and its stack node coupled through the a_n holder onto a_n, 0.16 V below ground, which put 5.654 V on the input inverter at ss_cold and 5.5 V (stress bench, extracted core). The second inverters were cut to 1 um (ng) and 2 um (pg), which brought the largest 5 V device voltage at ss_cold to 5.646 V.

Pull too weak near the trip
---------------------------

A diode-connected long pull carries little current once the sense node has risen towards the threshold of its inverter, which took the delays at sf_hot and 3.0 V to 55 ns (schematic). The pulls were given their gates at a rail.

Sense trips above 1% at ff_cold
-------------------------------

The ratioed sense inverters first had pulls of 0.42/1.5 (ng) and 0.42/3 (pg). They gave dead times of 0.97 to 5.2 ns on the extracted core, but a DC sweep of each inverter beside its output device put the trips at ff_cold and 5.5 V at 0.91 mA on the NMOS and 1.25 mA on the PMOS, 1.2% and 1.4% of their current at full drive (design-time deck, schematic). The pulls are now 0.42/2.2 and 0.42/5, which puts every trip under 1%, and the 30 ns pulse still reaches 92.6% of vhs at sf_hot and 3.0 V (pulse bench, extracted core).

PMOS sense output kicked below ground
-------------------------------------

With the weak pull-down of the pg sense, pg_n is held low only by a 0.42/5 device. About 5 ns after the rise of d, while pg_n is still low, the edges of the NMOS predriver couple onto pg_n through the gates that it drives (the 24 um XMngs and the 1 um XMngh) and take it about 0.38 V below ground at fs_hot and 5.5 V, so XMngs sees 5.88 V from gate to source (stress bench, extracted core), where the largest 5 V figure was 5.77 V before. The peak stress rows are out of reach as worded and stay listed. No holder for pg_n was drawn yet.

Repeated time value in the width table
--------------------------------------

In the crossing run at ff, 125 C, vdd 1.62 V and vhs 5.5 V, one of the 30 mismatch samples of the width bench failed, because its table held two equal time values at seven digits, which the measurement refuses (schematic, ``make crossings``). The edge bench had met the same fault before. Every bench that writes a table now writes ten digits.

Copy inverters kicked by the trip edge
--------------------------------------

The first cut of the buffered gate sensing had a 0.42/0.5 PMOS in the ng copy inverter and a 0.42/1 NMOS in the pg copy inverter, skewed hard so that each acted early on its trip node, and the copy outputs ran beside the trip nodes. The trip edges, which the 12 and 24 um sense devices make fast, coupled onto the weakly held copy outputs and took the largest 5 V device voltage to 6.094 V at ss_cold and 5.5 V (stress bench, extracted core, ``signoff sim --corner ss_cold,fs_hot --at vhs=5.5 --samples 0 signoff/tusk.toml stress`` on that cut), against 5.878 V before the buffer. The copy inverters were made less skewed (0.7 um PMOS on ng, 0.42/0.5 NMOS on pg) and their output tracks were moved clear of the trip nodes, which gave 5.920 V. The rest of the kick comes through the copy inverters' own gate-drain overlap and the sense devices' overlap with the output gates, so it stays: the peak stress rows remain on the open-items list, with both edges named.

Sense trips above 1 mA at 5.5 V
-------------------------------

The unbuffered sense had its pulls made weak (0.42/2.2 and 0.42/5) so that it tripped under 1% of the output current, and those pulls slewed the 20 and 24 um stack gates, so the delays reached 20.6 and 22.7 ns at 3.0 V (review of the output stage, W5). With the buffered sense the pulls are 0.42/1.2 and 0.42/1.5, which puts the static trips at 5.5 V at 0.81 to 1.40 mA on the NMOS and 1.23 to 2.09 mA on the PMOS, 1.5 to 2.3% of full drive (design-time DC sweep on the schematic, not kept in the project). The break-before-make at 5.5 V therefore rests on the delay of the two inverters that follow each trip node, which the predriver's edge outruns: the dead time at the 1 mA levels is 0.825 ns or more, and 0.824 ns with 30 mismatch samples at ff_cold (edge bench, extracted core). Weaker pulls that would bring the trips back under 1 mA were not tried, because the delays at 3.0 V are within 0.1 ns of the 16 ns that the stretch rows ask for.

Output gate beside a sense output
---------------------------------

After the buffer, the extracted core still held 4.66 fF between the ng track and the pg_n track, which ran side by side for 27.6 um on metal4. A vss track between them, tied to the west vss strap, cut that coupling to 1.69 fF, the rest lying in the metal3 drops that cross. The channel grew by one track pitch, 0.7 um.

Model shipped with the typical parameter set alone
--------------------------------------------------

The model bench wrote a fresh parameter include from its own runs at each corner and judged that fit, so model_rise held at every corner (-0.25% at worst), while the one include that shipped held the typical corner alone. Compiled as it shipped and compared with the extracted core, the model read +18.38% on the rise at ff_cold and 3.0 V, -17.34% at sf_hot and 3.0 V, and +13.74% and -13.77% at 5.5 V (model bench with a figure for the committed include, ``signoff sim signoff/tusk.toml model --corner ff_cold,sf_hot --at vhs=3.0,5.5 --samples 0``). For the same reason the planted fault outp_finger_width, which slows the transistors' rise, moved no model row. The model now ships one include a corner, each from ``make model-params`` at its corner and chosen by a define of the corner's name with tt as the default, and the bench compiles the model as it ships, so the committed include of each corner is what model_rise and model_rise_shipped judge: -0.11 to -0.25% on the rise at the five corners and 3.0 and 5.5 V (the same model bench at every corner).
