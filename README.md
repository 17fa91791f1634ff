# TUSK

TUSK is a four-channel high-voltage row-line driver IP on SKY130 (sky130A). A bidirectional token register on 1.8 V logic selects one channel a clock slot, and the selected channel copies its pulse-width pin, at its own polarity, onto its row line. Each channel shifts the 1.8 V drive to a high side of 3.0 to 5.5 V with a current-mirror level shifter and an adjustment pair, and drives 100 pF through 20 ohm with edges well under 60 ns.

```
 ibias ──► tusk_bias ── nbias ──────────────────────┬──────────┬── ... (four tails)
                                                    │          │
 clk rst_n dir tok ─►┌────────────┐ d0 ─► tusk_channel 0 ─► out0 ─ 20 Ω ─ 100 pF
 pol[3:0] wid[3:0] ─►│ tusk_token │ d1 ─► tusk_channel 1 ─► out1
           tok_rev ─►│ (hd cells) │ d2 ─► tusk_channel 2 ─► out2
 tok_out tok_rev_out◄└────────────┘ d3 ─► tusk_channel 3 ─► out3

 tusk_channel = tusk_steer (vdd) ─► tusk_mirror (vhs) ─► tusk_regen (vhs) ─► tusk_buffer (vhs)
```

The drive of channel i is d[i] = pol[i] xor (sel[i] and wid[i]), where sel is the one-hot token register. The token moves on the falling edge of clk, from channel 0 to 3 while dir is 0 and from 3 to 0 while dir is 1. Until vdd and ibias are present, a row line follows the power-up state of its latch.

## Results

The [datasheet](doc/datasheet.rst) gives the ports, operating conditions, results, area and edge time against vhs of the IP.

tusk_channel and tusk_bias are drawn in Magic (layout/, built by `make layout`), and both configurations simulate them from their extracted layouts. The sign-off extraction is capacitance-only; with the kit's wire resistance the edges are slower at sf_hot, fs_hot and ss_cold and 3.0 V, mostly through the diffusion contacts of the output pair (`make edge-rc`, recorded in doc/runs.rst). The figures below come from the sign-off runs of `make test` (`signoff run signoff/tusk.toml`, then `signoff run signoff/tusk_channel.toml`) at the corners tt, ss_cold, ff_cold, sf_hot and fs_hot, and a row that both configurations hold gives the worse of the two. Rows marked extracted simulate the extracted channel and bias with the kit's cell SPICE of the synthesised token register. The drive and headroom benches read the blocks' schematics, and the path check reads the channel's GDS.

| row | limit | worst | where | source |
|---|---|---|---|---|
| walk, good slots of 8 | 8 | 8 | every corner | extracted, walk bench |
| startup, good outputs of 8 | 8 | 8 | every corner | extracted, startup bench |
| rise time, 10 to 90% | 60 ns | 19.21 ns | sf_hot, 3.0 V | extracted, edge bench |
| fall time, 90 to 10% | 60 ns | 15.99 ns | fs_hot, 3.0 V | extracted, edge bench |
| delay, rising | 40 ns | 15.93 ns | sf_hot, 3.0 V | extracted, edge bench of the drawn core's run |
| delay, falling | 40 ns | 15.80 ns | fs_hot, 3.0 V | extracted, edge bench of the drawn core's run |
| charge from vhs during a fall | 10 pC | 6.65 pC | sf_hot, 5.5 V | extracted, edge bench |
| width error, 200 ns pulse, 30 mismatch samples | ±8 ns | -1.03 ns | tt, 3.0 V | extracted, width bench |
| width error at every corner | ±8 ns | -1.26 ns | sf_hot, 3.0 V | extracted, width bench |
| supply power, 1 MHz, load energy excluded | 0.25 mW | 0.096 mW | tt, 5.0 V | extracted, power bench |
| rise time (stretch) | 40 ns | 19.21 ns | sf_hot, 3.0 V | extracted, edge bench |
| rise time of the real-number model against the transistors, with the committed include of each corner | ±15% | -0.25% | sf_hot, 3.0 V | model against extracted, model bench |
| idle current on vhs, output high (stretch) | 2 uA | 0.22 uA | sf_hot, 125 C, 5.5 V | extracted, idle bench |
| idle current on vhs, output low (stretch) | 2 uA | 0.09 uA | sf_hot, 125 C, 5.5 V | extracted, idle bench |
| output PMOS saturation current, 3.0 V | 12 mA or more | 21.9 mA | sf_hot | schematic, drive bench |
| output NMOS saturation current, 3.0 V | 12 mA or more | 22.4 mA | fs_hot | schematic, drive bench |
| output PMOS on-resistance, 3.0 V | 90 ohm | 49.9 ohm | sf_hot | schematic, drive bench |
| output NMOS on-resistance, 3.0 V | 90 ohm | 34.8 ohm | fs_hot | schematic, drive bench |
| tail current with its branch conducting | 19 to 21 uA | 20.02 to 20.09 uA | ss_cold, 3.0 and 5.5 V | schematic, headroom bench |
| width error with mismatch at the worst corner, 30 samples | ±8 ns | 0.52 ns | fs_hot, 3.0 V | extracted, width bench |
| shifter delay, rising | 5 ns | 3.84 ns | ss_cold, 5.5 V | extracted, edge bench |
| shifter delay, falling | 5 ns | 3.84 ns | ss_cold, 3.0 V | extracted, edge bench |
| latch margin after each edge, also 30 samples at ff_cold 5.5 V | 0.5 V or more | 1.26 V | sf_hot, 3.0 V | extracted, edge bench |
| dead time of the output pair, rising | 0.5 ns or more | 0.95 ns (0.94 ns in 30 samples) | ff_cold, 5.5 V | extracted, edge bench of the drawn core's run |
| dead time of the output pair, falling | 0.5 ns or more | 0.83 ns (0.83 ns in 30 samples) | ff_cold, 5.5 V | extracted, edge bench of the drawn core's run |
| delay, rising (stretch) | 16 ns | 15.93 ns | sf_hot, 3.0 V | extracted, edge bench of the drawn core's run |
| delay, falling (stretch) | 16 ns | 15.80 ns | fs_hot, 3.0 V | extracted, edge bench of the drawn core's run |
| output drains to the out port, metal from the contacts' li1 (2.69 ohm from the diffusion) | 1 ohm | 0.70 ohm | no corner | GDS, path check |
| output PMOS sources to the vhs port, metal (2.31 ohm from the diffusion) | 1 ohm | 0.47 ohm | no corner | GDS, path check |
| output NMOS sources to the vss port, metal (1.89 ohm from the diffusion) | 1 ohm | 0.74 ohm | no corner | GDS, path check |
| current per via cut and per um on those paths, share of the LEF's limits, 2 M edges/s | 1 | 0.64 (0.57 against the limits carried to 125 C) | no corner | GDS, path check |
| peak of a 30 ns pulse on d | 90% of vhs or more | 96.2% | sf_hot, 3.0 V | extracted, pulse bench |
| delay shift beside a channel switching 10 ns earlier | ±1 ns | 0.53 ns | ss_cold | extracted, neighbour bench |
| nbias settling to 1 mV after an edge | 200 ns | 80 ns | ss_cold | extracted, neighbour bench |
| largest voltage on a 1.8 V device on an edge of d | 1.98 V | 2.02 V, not met, out of reach | ff_cold | extracted, stress bench |
| largest voltage on a 5 V device on an edge of d | 5.5 V | 5.92 V, not met, out of reach | ss_cold, 5.5 V | extracted, stress bench |
| largest voltage on a 1.8 V device, settled | 1.98 V | 1.98 V | ff_cold | extracted, stress bench |
| largest voltage on a 5 V gate, settled | 5.5 V | 5.547 V, not met | ss_cold, 5.5 V | extracted, stress bench |

The drawn cells are DRC clean in Magic's and KLayout's decks and match their schematics in LVS: tusk_channel takes 5631 um2 and tusk_bias 472 um2 (goals of `signoff/tusk_channel.toml`). The output pair is drawn as an I/O driver, with a double guard ring contacted on all four sides around each device, a well of its own for the output PMOS, source straps with via1 on every stripe, and the vss and vhs ports where its collectors meet the rails. The layouts are shown in doc/tusk_channel_layout.png and doc/tusk_bias_layout.png, and doc/design.rst compares the edge figures on the schematic and on the extracted core.

The rows from the output PMOS saturation current on are the project's own, from the design reviews: the output pair's drive, the tail current at the headroom corner, the width error with mismatch at its worst corner, the shifter's delays and latch margins (with 30 mismatch samples at ff_cold and 5.5 V), the dead time between the output devices (timed between the gates' crossings of each device's 1 mA level), the delays' stretch rows of 16 ns that the buffered gate sensing aims at, the output paths (the metal from the contacts' li1 to each port, with the diffusion contacts printed beside it), the minimum input width of 30 ns, the neighbour channel's delay shift, and the device stress. The six stress rows on the edges of d are not met and are judged out of reach as worded: a node held at a rail crosses a limit equal to that rail on any kick, and the kit's own buffer takes d to about 2.00 V at ff_cold. They carry their three recorded attempts (doc/attempts/) and stay on the open-items list with their figures. The settled 5 V gate row is missed by 47 mV, where the mirror diodes and latch nodes return slowly to vhs after a branch is cut, and is listed with three recorded attempts.

Faults are planted in copies of the project by the sign-off runs. Exchanging pol1 and pol2 where the slice connects the token register drops the walk to 0 good slots of 8 (caught by walk_corners), and exchanging pol[1] and pol[2] in the drive of the token register's RTL gives 294 failed checks in the logic bench (caught by logic_bench, `signoff sim signoff/tusk.toml logic` on a patched copy). Dropping the output PMOS's gate to the ng track in place of the pg track in the channel's layout script is caught by LVS. Feeding every input of both final predrivers of tusk_buffer from pdrive, in the schematic and the layout script, bypasses the gate sensing and leaves the output devices overlapping by 0.13 to 0.41 ns (dead times of -0.13 to -0.41 ns, caught by dead_time_rise and dead_time_fall). Drawing the output pair's source straps one via high, so that each source stripe keeps a single via1 cut, is caught by path_current_125c. Entering one finger's width of the output PMOS where its total belongs, in the schematic and the layout script, takes the rise at sf_hot and 3.0 V to about 84 ns (caught by rise_time) and, against the committed model, which keeps its 19.2 ns, to a rise error of -77.3% there (caught by model_rise, entry outp_finger_width_model; -77.28% at sf_hot and -76.66% at tt, 3.0 V, model bench on a patched copy). Sizing both pull-down mirrors for 200 uA is no slip for the repaired shifter, so it is missed and listed.

### Token register

The token register's rows are judged at one corner, because a logic simulation and the flow's own slow and fast Liberty corners carry no ngspice corner. The figures come from `signoff sim signoff/tusk.toml logic --corner tt` (9 s) and `signoff sim signoff/tusk.toml flow --corner tt` (53 s for the whole flow and both timing sessions, on two threads).

| row | limit | result | source |
|---|---|---|---|
| failed checks of the logic bench | 0 | 0 of 517 | RTL with four real-number channel models, Icarus |
| unknown output bits after reset | 0 | 0 (RTL), 0 (gate netlist) | Icarus, gate netlist on the kit's cell models |
| detailed-route violations | 0 | 0 | routed token register, sky130hd flow |
| setup slack, slow Liberty (ss, 100 C, 1.60 V) | 0 ns or more | 238.43 ns | final database, OpenSTA, 5% derate |
| hold slack, slow Liberty | 0 ns or more | 0.872 ns | final database, OpenSTA, 5% derate |
| setup slack, fast Liberty (ff, -40 C, 1.95 V) | 0 ns or more | 239.31 ns | final database, OpenSTA, 5% derate |
| hold slack, fast Liberty | 0 ns or more | 0.244 ns | final database, OpenSTA, 5% derate |

The logic bench (tb/tusk_token_tb.sv) walks the token forward with pol 0101 and in reverse with pol 1010 while each wid pin pulses with its own width (100, 150, 200 and 250 ns) in 400 ns slots. It also resets the register 20 ns into a slot of a walk, changes dir at a slot boundary, and chains two registers in both directions, where dir = 1 must select channels 7 down to 0. A slot is judged on the row lines of the channel models and on the drive of both registers. The flow constrains clk at a 400 ns slot, the walk's, which also covers the 1 us slot of the power bench.

Every open item is listed with its reason in `signoff/pending`: the six stress rows on the edges of d, which carry out_of_reach, the settled 5 V gate row and the missed fault mirror_pulldown_200u. The release bars (`signoff run --release`) were not run on this design. Runs kept outside CI (`make crossings`, `make startup-control`, `make shifter-wire`, `make edge-sweep`, `make edge-rc`, `make edge-step`, `make pulse-sweep`) are recorded in doc/runs.rst.

![walk at tt](doc/walk_tt.png)

The picture shows the four row lines of the walk bench at tt and 5.0 V (extracted core), made by `make sim`.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

```
make sim     # walk bench at tt, writes doc/walk_tt.png
make test    # unit tests, the open-items list, the layouts, and both sign-off runs
```

Both install the Python packages of `requirements.txt` with pip. `make test` is what CI runs (`.ci/run`).

The project needs these tools on the machine: ngspice 45, Yosys (with read_slang), Icarus Verilog (iverilog and vvp), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | Magic Tcl scripts of the drawn cells and their shared drawing procedures |
| rtl/ | the token register in SystemVerilog |
| model/ | the real-number model of one channel, its edge bench for Icarus, and one parameter include a corner, `tusk_channel_rn_params_CORNER.svh` for tt, ss_cold, ff_cold, sf_hot and fs_hot, each generated by `make model-params` from the model bench's runs at that corner. The corner is chosen at compile time by defining `TUSK_CORNER_SS_COLD`, `TUSK_CORNER_FF_COLD`, `TUSK_CORNER_SF_HOT` or `TUSK_CORNER_FS_HOT` (for example `iverilog -I model -DTUSK_CORNER_FF_COLD`), and tt serves without a define. Each include agrees with the extracted channel at its corner within -0.11 to -0.25% on the rise at 3.0 and 5.5 V (model bench of the sign-off run, model against extracted) |
| tb/ | the token register's self-checking bench and reset test, and `run.py`, which runs both in Icarus |
| flow/ | the sky130hd flow of the token register: configuration, SDC, and `run.py`, which runs the flow and times it |
| benches/ | plain ngspice decks, `measure.py`, which turns their tables into figures, and `model.py`, the model bench |
| signoff/ | the sign-off configurations (models and the drawn core), the locked limits and the open-items list |
| scripts/ | token synthesis, the gate netlist converter, the walk, edge-sweep and pulse-sweep plots and the layout renderer |
| tests/ | unit tests of the measurements, the model bench, the converter and the logic and flow figures, test inputs in tests/cases/, and the planted faults |
| mk/ | make rules for the token register (with `make logic` and `make flow`), the layouts and the runs kept outside CI |
| doc/ | datasheet, design review, design notes, failures, recorded runs, plots and layout pictures |
