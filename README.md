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

Every figure below comes from the schematic (hand-written SPICE of every analog block and the kit's cell SPICE of the synthesised token register), simulated by the sign-off run `signoff run signoff/tusk.toml` at the corners tt, ss_cold, ff_cold, sf_hot and fs_hot. That run was made before the channel was drawn. tusk_channel and tusk_bias are now drawn in Magic (layout/, built by `make layout`), and the rows for the extracted core simulate the extracted channel; its edge figures, DRC and LVS state are in the Layout section of doc/design.rst, and the table below still shows the schematic run.

| row | limit | worst | where | source |
|---|---|---|---|---|
| walk, good slots of 8 | 8 | 8 | every corner | schematic, walk bench |
| startup, good outputs of 8 | 8 | 8 | every corner | schematic, startup bench |
| rise time, 10 to 90% | 60 ns | 19.2 ns | sf_hot, 3.0 V | schematic, edge bench (extracted core open) |
| fall time, 90 to 10% | 60 ns | 16.0 ns | fs_hot, 3.0 V | schematic, edge bench (extracted core open) |
| delay, rising | 40 ns | 10.8 ns | sf_hot, 3.0 V | schematic, edge bench (extracted core open) |
| delay, falling | 40 ns | 11.4 ns | fs_hot, 3.0 V | schematic, edge bench (extracted core open) |
| charge from vhs during a fall | 10 pC | 5.0 pC | fs_hot, 5.5 V | schematic, edge bench (extracted core open) |
| width error, 200 ns pulse, 30 mismatch samples | ±8 ns | 0.28 ns | tt, 5.5 V | schematic, width bench |
| width error at every corner | ±8 ns | 1.23 ns | fs_hot, 3.0 V | schematic, width bench |
| supply power, 1 MHz, load energy excluded | 0.25 mW | 0.068 mW | tt, 5.0 V | schematic, power bench |
| rise time (stretch) | 40 ns | 19.2 ns | sf_hot, 3.0 V | schematic, edge bench |
| idle current on vhs, output high (stretch) | 2 uA | 0.18 uA | sf_hot, 125 C, 5.5 V | schematic, idle bench |
| idle current on vhs, output low (stretch) | 2 uA | 0.04 uA | ff, 125 C, 5.5 V | schematic, idle bench |
| width error with mismatch at the worst corner, 30 samples | ±8 ns | 1.36 ns | fs_hot, 3.0 V | schematic, width bench |
| output PMOS saturation current, 3.0 V | 12 mA or more | 21.9 mA | sf_hot | schematic, drive bench |
| output NMOS saturation current, 3.0 V | 12 mA or more | 22.4 mA | fs_hot | schematic, drive bench |
| output PMOS on-resistance, 3.0 V | 90 ohm | 49.9 ohm | sf_hot | schematic, drive bench |
| output NMOS on-resistance, 3.0 V | 90 ohm | 34.8 ohm | fs_hot | schematic, drive bench |
| tail current with its branch conducting | 19 to 21 uA | 20.11 to 20.18 uA | ss_cold, 3.0 and 5.5 V | schematic, headroom bench |

The last six rows are the project's own, from the design review: the width error with mismatch at the corner where it is largest, the output pair's saturation current and on-resistance, and the tail current at the headroom corner with the latch held against d.

Two faults are planted in copies of the project by the sign-off run. Exchanging pol1 and pol2 where the slice connects the token register drops the walk to 0 good slots of 8, so walk_corners catches it. Feeding both final predrivers of tusk_buffer from one node raises the fall charge from 4.5 to 5.0 pC to only 6.0 to 6.5 pC at 5.5 V, under the 10 pC limit, so fall_charge does not catch it. That miss stays on the open-items list.

The real-number model, the token register's own bench and reset test, and its flow are not built yet. Their rows, and every other open item, are listed with their reasons in `signoff/pending`.

![walk at tt](doc/walk_tt.png)

The picture shows the four row lines of the walk bench at tt and 5.0 V (schematic), made by `make sim`.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

```
make sim     # walk bench at tt, writes doc/walk_tt.png
make test    # unit tests, the open-items list, and the whole sign-off run
```

Both install the Python packages of `requirements.txt` with pip. `make test` is what CI runs (`.ci/run`).

The project needs these tools on the machine: ngspice 45, Yosys (with read_slang), the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | the token register in SystemVerilog |
| benches/ | plain ngspice decks, and `measure.py`, which turns their tables into figures |
| signoff/ | the sign-off configuration, the locked limits and the open-items list |
| scripts/ | token synthesis, the gate netlist converter and the walk plot |
| tests/ | unit tests of the measurements and the converter, and the planted faults |
| doc/ | design review, design notes and failures |
