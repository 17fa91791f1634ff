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

tusk_channel and tusk_bias are drawn in Magic (layout/, built by `make layout`), and both configurations simulate them from their extracted layouts. The figures below come from the sign-off run of `make test` (`signoff run signoff/tusk.toml`, then `signoff run signoff/tusk_channel.toml`) at the corners tt, ss_cold, ff_cold, sf_hot and fs_hot. Rows marked extracted simulate the extracted channel and bias with the kit's cell SPICE of the synthesised token register. The drive and headroom benches read the blocks' schematics.

RESULTS_TABLE

The drawn cells are DRC clean in Magic's and KLayout's decks and match their schematics in LVS: tusk_channel has 57 devices on AREA_CHANNEL um2 and tusk_bias 7 devices on AREA_BIAS um2 (goals of `signoff/tusk_channel.toml`). The layouts are shown in doc/tusk_channel_layout.png and doc/tusk_bias_layout.png, and doc/design.rst compares the edge figures on the schematic and on the extracted core.

Rows after rise_time_stretch are the project's own, from the design reviews: the output pair's drive, the tail current at the headroom corner, the width error with mismatch at its worst corner, the shifter's delays and latch margins (with 30 mismatch samples at ff_cold and 5.5 V), the minimum input width of 30 ns, the neighbour channel's delay shift, and the device stress. The six stress rows are not met: a few tenths of a volt of ringing on the latch nodes, a predriver stack node and the drive of d take the largest device voltages above 1.98 V and 5.5 V. They stay on the open-items list with their causes and attempts.

Four faults are planted in copies of the project by the sign-off runs. Exchanging pol1 and pol2 where the slice connects the token register drops the walk to 0 good slots of 8 (caught by walk_corners). Tying the output PMOS's well and source to vdd in the channel's layout script is caught by LVS. Feeding both final predrivers of tusk_buffer from one node changes only the schematic, which the extracted benches no longer read, and sizing both pull-down mirrors for 200 uA is no slip for the repaired shifter, so these two are missed and listed.

The real-number model, the token register's own bench and reset test, its flow and the datasheet are not built yet. Their rows, and every other open item, are listed with their reasons in `signoff/pending`. Runs kept outside CI (`make crossings`, `make startup-control`, `make shifter-wire`) are recorded in doc/runs.rst.

![walk at tt](doc/walk_tt.png)

The picture shows the four row lines of the walk bench at tt and 5.0 V (schematic), made by `make sim`.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

```
make sim     # walk bench at tt, writes doc/walk_tt.png
make test    # unit tests, the open-items list, the layouts, and both sign-off runs
```

Both install the Python packages of `requirements.txt` with pip. `make test` is what CI runs (`.ci/run`).

The project needs these tools on the machine: ngspice 45, Yosys (with read_slang), Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | Magic Tcl scripts of the drawn cells and their shared drawing procedures |
| rtl/ | the token register in SystemVerilog |
| benches/ | plain ngspice decks, and `measure.py`, which turns their tables into figures |
| signoff/ | the sign-off configurations (models and the drawn core), the locked limits and the open-items list |
| scripts/ | token synthesis, the gate netlist converter, the walk plot and the layout renderer |
| tests/ | unit tests of the measurements and the converter, and the planted faults |
| mk/ | make rules for the token register, the layouts and the runs kept outside CI |
| doc/ | design review, design notes, failures, recorded runs and layout pictures |
