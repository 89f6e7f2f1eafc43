# Penvane

Penvane is a Python library that generates matched analog layout primitives for the SkyWater sky130A process. Each primitive is one parameter set, and from that set the library writes both the SPICE subcircuit (a Jinja2 template) and the layout (a Magic Tcl script that places Magic's sky130 device generators and wires them). The library is proven on `dac8`, an 8-bit segmented current-steering DAC with a 4-bit trim on each unary source, at 1.5 V ±5 %, −40 to 85 °C and 100 MS/s.

## Use

You need two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Creates `.venv`, installs the Python packages, writes every netlist and layout into `build/` and runs `signoff run` on `signoff/cells.toml` and `signoff/dac8.toml` |
| `make test` | Creates `.venv`, installs the Python packages and runs the tests |

`make sizing` runs the five sizing procedures and writes their reports to `doc/sizing/`. `make check-rings` runs the ring-continuity check on every built layout, and `make signoff` runs it before the sign-off. `make gradients` writes the gradient figures of every switching sequence to `doc/array_gradients.md`.

`make full-sweep` runs the `linearity` testbench's 17 codes and then all 256 codes of `dac8` in one ngspice process at tt (`make full-sweep CORNER=ff_cold` for another corner), writes the run to `build/full_sweep/`, and prints the untrimmed figures of both sweeps and the largest difference between the direct and the superposed output over all 256 codes, in LSB. It fails if that difference exceeds the 0.1 LSB of `carry_consistency`. The CI does not run it.

`make views` copies the freshly written netlists over the committed ones in `views/spice/`. The sign-off compares the two, so run it after you change a parameter set.

## Tools

The build and the sign-off need these tools on `PATH`, and `PDK_ROOT` pointing at the folder that holds `sky130A`:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction and the specification over corners and mismatch |
| Magic | Layout from the generated Tcl scripts, DRC and extraction |
| ngspice | Testbenches and the library's own simulations |
| netgen | LVS |
| KLayout | The kit's DRC deck |
| Python 3.11 | The library, with jinja2, numpy, spicelib, klayout and pytest from PyPI |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which holds every figure not yet met and every cell, fault and view not yet built.

## Layout of the repository

| Path | Contents |
|---|---|
| `penvane/kit.py` | Kit paths from `$PDK_ROOT` and the model bins of each device |
| `penvane/primitives/` | One parameter set per file, with its templates in `penvane/templates/`, and the placement and wiring geometry that they share |
| `penvane/cells/` | Circuit cells drawn from the primitives |
| `penvane/dac/` | The `dac8` assembly, which writes the DAC's netlist from the cells |
| `penvane/measure/` | The testbenches' own measurements |
| `penvane/checks/` | The ring-continuity check |
| `benches/` | Sign-off testbenches |
| `tests/faults/` | Patches that plant the specification's faults in a copy of the project |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `views/spice/` | Committed netlists |
| `doc/` | Design review table, trials and reports |

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `unit_row` | Four `nfet_01v8_lvt` units (W = 2.5 µm, L = 7 µm) with one dummy at each end and a substrate tap under the `vss` rail | `d1` to `d4` (drains, metal2), `g` (common gate, metal1), `vss` (sources, dummies and substrate, metal1) |
| `unit_row_f2` | The same row with each unit drawn as two fingers of W = 1.25 µm | As `unit_row` |
| `cascode_mirror` | Four reference units and one output unit in a unit row, each with its own native cascode, and the cascode gate bias | `iref` (reference input and unit gates), `out` (output cascode drain, metal2), `vcas` (cascode gate), `vdda`, `vss` |
| `switch_pair` | Two `nfet_01v8_lvt` switches (W = 0.42 µm, L = 0.15 µm) with a common source and one dummy switch at each end | `outp`, `outn` (drains, metal2), `gp`, `gn` (gates, metal1), `cs` (common source), `vss` |
| `current_cell` | The 1 LSB switched current cell: `cascode_mirror` with its output cascode driving `switch_pair` | `outp`, `outn`, `gp`, `gn`, `iref`, `vdda`, `vss` |
| `srd_1`, `srd_2`, `srd_4`, `srd_8`, `srd_16`, `srd_32` | The swing-reduced driver of each weight's switch, sized by the driver procedure | `in`, `inb` (inputs, metal1), `out` (switch gate, metal1), `vdd`, `vss` |
| `switch_pair_2` to `switch_pair_32` | The switch pair of 2 to 32 LSB, W = 0.42 µm per LSB in one finger, with one dummy switch at each end | As `switch_pair` |
| `switch_driver_1` to `switch_driver_32` | The latch of one source driving the two swing-reduced drivers of its weight | `d`, `clk` (latch inputs, metal1), `gp`, `gn` (switch gates, metal1), `vdd`, `vss` |
| `current_cell_2` to `current_cell_32` | The source of 2 to 32 LSB: `cascode_mirror` with as many output units as the weight, whose cascodes share one source node, driving the switch pair of that weight | As `current_cell` |
| `latch` | The dynamic D latch, transparent while `clk` is high, with matched outputs | `d`, `clk`, `q`, `qb` (metal1), `vdd`, `vss` |
| `decoder` | The 3-to-7 thermometer decoder of NAND gates and inverters, sized to the reference inverter | `a`, `b`, `c` (code, `a` the MSB), `t1` to `t7` (thermometer outputs), all metal1, `vdd`, `vss` |
| `clock_buffer` | Two reference inverters in series, which buffer the clock of the twelve latches | `clk`, `clko` (metal1), `vdd`, `vss` |
| `binary_buffer` | The five binary bits, each through an inverter and a NAND gate with its other input high | `d0` to `d4`, `q0` to `q4` (metal1), `vdd`, `vss` |
| `unit_array` | The DAC's 19 × 19 array of `nfet_01v8_lvt` units (W = 2.5 µm, L = 7 µm) in the `hierarchical` sequence, with a p+ guard ring and a tap strip under every row | `u1` to `u7`, `b16`, `b8`, `b4`, `b2`, `b1`, `ref1` to `ref4` (drains, metal3), `g` (gates, metal2), `vss` (metal1) |

`unit_row_f2` and `switch_pair` pass DRC, LVS and extraction in the sign-off run. No testbench measures them on their own. The switch pair is measured inside `current_cell`.

Every unit is its own netlist instance, never one instance with `m=N`. The kit draws one mismatch sample per instance, so a shared instance would give every unit the same draw.

### Cascoded current mirror

The mirror is the low-voltage cascode of *High-Speed Design of High-Resolution DACs*, section 4.2.3. The reference current (10 µA into `iref`) flows through four reference units, each under its own native cascode (`nfet_03v3_nvt`, W/L = 1/0.5 µm). The unit gates are taken from the cascode drains, so the reference units run at the same drain voltage as the output unit. The reference units sit two on each side of the output unit, and a dummy unit closes each end of the row.

The cascode gate `vcas` must sit about 0.45 V above ground, and it must follow the native threshold over the corners. A unit-size bias unit copies one unit current into a PMOS mirror (`pfet_01v8`, W/L = 1/2 µm), which feeds a stack of five native devices (W/L = 1/0.9 µm) with their gates at the stack's top. The top of the stack is `vcas`. The output cascode then holds the unit drain where the unit, the cascode and the on switch each keep at least 50 mV beyond saturation at the minimum output, as the headroom table under Results shows. The bias branch draws 5 µA besides the reference current.

| Parameter | In `cascode_mirror` | Limits |
|---|---|---|
| `unit_device`, `unit_width`, `unit_length` | `nfet_01v8_lvt`, 2.5 µm, 7 µm | `nfet_01v8_lvt` or `nfet_01v8`, inside the kit's model bins |
| `cascode_device`, `cascode_width`, `cascode_length` | `nfet_03v3_nvt`, 1 µm, 0.5 µm | The native device only, L from 0.5 µm to 0.9 µm and W from 0.42 µm |
| `references` | 4 | 2, 4, 6 or 8 |
| `ratio` | 1 | 1 to 8 output units, each with its own cascode |
| `replicas`, `replica_length` | 5, 0.9 µm | 1 to 6 native devices of the cascode width |
| `bias_device`, `bias_width`, `bias_length` | `pfet_01v8`, 1 µm, 2 µm | Inside the kit's model bins |

Every width and length must lie on the 10 nm grid, because Magic's device generator rounds to it. The native device's longest drawable length is therefore 0.9 µm, although its model bins reach 0.908 µm.

### Unit array and switching sequences

The array holds a 17 × 17 core inside a ring of dummy units. The core holds the 255 units of the seven unary sources of 32 units and the binary sources of 16, 8, 4, 2 and 1 units, the four reference units of the bias mirror and 30 dummies. The LSB unit `b1` takes the centre and the reference units take the cross around it. A named sequence maps every position to a source, and the netlist and the layout are both written from that map.

| Sequence | Placement |
|---|---|
| `rowwise` | Each source fills the core row by row, as a poor reference |
| `centroid` | Each source is split into four quarters that are images of each other under a quarter turn about the centre (`b2` into two point-symmetric halves), so no source has a linear gradient error |
| `hierarchical` | The `centroid` places, with the switching order of the unary sources chosen by exhaustive search to keep the accumulated quadratic gradient error of every thermometer code smallest |

The generator refuses an even core, a core too small for its units, and a source weight that the sequence cannot split. `doc/array_gradients.md` lists each source's centroid offset and its error under unit linear and quadratic gradients for all three sequences.

Every unit's drain is taken by a metal1 jumper over its own gate to a metal2 track of its source, which runs up its column. Each column holds one track for each source present in it. The tracks of a source end on its own metal3 bus above the array, which carries its port label. The source stripes go down to a metal1 rail over a tap strip under every row, and metal2 straps in every column gap join the rails into a ground mesh. The tap strips belong to the guard ring and join its metal1 at both ends.

### Swing-reduced driver

The driver drives its switch gate to the supply to turn the switch on, and to a reduced low level to turn it off. The input `in` high pulls the output low, and `inb` is the complementary input, which the other driver of the pair receives as its `in`.

| Device | Type | W/L (µm) | Connection | Role |
|---|---|---|---|---|
| M2 | `pfet_01v8` | 3 / 0.15 at 32 LSB, see below | gate `in`, from `vdd` to `out` | Pulls the output to the rail |
| Ms | `nfet_01v8_lvt` | 0.42 / 0.15 | gate `in`, from `out` to `x` | Switches the pull-down |
| Mb | `nfet_01v8_lvt` | 0.42 / 16 | gate `vdd`, from `x` to `vss` | Limits the static current |
| M3 | `nfet_03v3_nvt` | three of 0.42 / 0.9 in series | every gate at `vdd`, from `vdd` to `out` | Holds the low level |
| M5 | `pfet_01v8_hvt` | 1 / 0.25 at 32 LSB, see below | gate `inb`, from `out` to `vss`, body at `vdd` | Pulls hard until the output nears its threshold |

Each weight has a driver of its own, and the driver procedure (`make sizing`, report in `doc/sizing/drivers.md`) sizes M2 and M5 of the 1 to 16 LSB drivers so that their switch current turns over at the same moment as the 32 LSB one. It simulates each candidate as it works in the DAC: the latch drives both drivers, and the switch pair steers the real current cell of that weight, mirror and cascodes included. A smaller driver does not make a small weight later. It switches the latch output sooner, because its input is smaller, and every weight came out early with narrow devices. The procedure keeps, for each weight, the shape of M2 and M5 whose skew spreads least over the six corners on the schematic, and then steps its M2 length on the cells that `signoff extract` draws and extracts, because the extracted current cells make the small weights later at some corners than the schematic shows. At the lengths centred on the schematic, every kept shape is within 13.1 ps of the 32 LSB weight there. On the extracted cells the 2 LSB to 16 LSB weights are within 18.4 ps, and the 1 LSB weight reaches 24.2 ps, so `driver_edge_skew` stays open.

| Weight (LSB) | M2 W/L (µm) | M5 W/L (µm) |
|---|---|---|
| 1 | 3 / 0.21 | 0.42 / 0.25 |
| 2 | 3 / 0.24 | 1 / 0.25 |
| 4 | 1.5 / 0.3 | 0.42 / 0.25 |
| 8 | 1.5 / 0.27 | 0.42 / 0.25 |
| 16 | 3 / 0.18 | 0.42 / 0.25 |
| 32 | 3 / 0.15 | 1 / 0.25 |

Two earlier ways of matching the weights were not kept. A gate load with its channel at ground on a minimum-size 1 LSB driver left it 15 ps to 32 ps early in the fall trial. Pads of dummy unit switches on each gate, with drain and source on the common source (the `pads` parameter of `switch_pair`), matched the weights within 2.5 ps in the fall trial with its ideal tail, but with the real current cell of `driver_tr` they loaded the 1 LSB common source so heavily that its 2.5 µA took 10 ns to 18 ns to settle, and the weights ended 430 ps to 1,190 ps apart. `doc/trials/srd_fall.md` gives the trial figures, and `doc/trials/driver_skew.md` the attempts on the extracted cells.

The plan's single native diode left the low level only 13 mV (1 LSB) and 36 mV (32 LSB) below the off switch's 0.1 % turn-off point at sf, 85 °C and 1.425 V. Three natives in series with their gates at the supply hold the level lower, by more at the hot, slow corners where the margin is smallest, and keep the margin above 165 mV over the whole grid of corners, temperatures and supplies. `doc/trials/srd_level.md` records each attempt with its worst margin, and `doc/trials/srd_fall.md` the transient trial at the six corners.

### Dynamic latch

The latch buffers `d` through two inverters of one size, so that `dd` reaches the storage node `s1` through a transmission gate and `db` reaches `s2` through a matched one, each from an equal source. Matched inverters take `qb` from `s1` and `q` from `s2`, and a local inverter makes `clkb` for the p-channel halves of the transmission gates. Both outputs switch at the rising clock edge, so the two switches of a pair are never both off for an inverter delay. Idle the clock high, because the low storage node floats while the clock is low.

| Device | Type | W/L (µm) |
|---|---|---|
| Input inverters (`id`, `ib`) | `nfet_01v8` and `pfet_01v8` | 0.64 and 1.74 / 0.15 |
| Clock inverter | `nfet_01v8` and `pfet_01v8` | 0.42 and 1.16 / 0.15 |
| Transmission gates | `nfet_01v8` and `pfet_01v8` | 0.42 and 0.96 / 0.3 |
| Keepers (`k1`, `k2`) | `pfet_01v8` | 1.0 / 0.15 |
| Output inverters | `nfet_01v8` and `pfet_01v8` | 0.84 and 2.32 / 0.15 |
| Output pair (`c1`, `c2`) | `nfet_01v8` and `pfet_01v8` | 0.42 and 1.3 / 0.47 |

A storage node rises later than the other one falls, because the p-channel half of its transmission gate turns on an inverter delay after the n-channel half and passes less current. Two cross-coupled p-channel keepers between `s1` and `s2` pull the rising node up as soon as the other node starts to fall, and they hold the high node while the clock is low. A cross-coupled inverter pair between `q` and `qb` then pulls the two outputs through their midpoints together. The pair's n-channel device holds the low output until the high one falls, so a short pair overcorrects where the n-channel devices are fast and the p-channel ones slow (sf_cold). The pair is therefore 0.47 µm long. The transmission gates are 0.3 µm long so that both of their stripes can leave on metal2 side by side.

With the drivers that were sized into this latch, the extracted outputs switch 5.1 ps to 24.5 ps apart into the loads of `latch_tr`, over the 20 ps limit at fs_hot (24.5 ps) and sf_cold (21.0 ps), so `latch_output_skew` stays open. With the earlier full-size drivers as loads the same latch stayed within 19.9 ps at every corner. A change of the 1 LSB driver's input load moves the 1 LSB skew by up to 12 ps, so you must run `latch_tr` again whenever the drivers, the keepers, the output pair or the row order change. Cross-coupled inverters with n-channel devices between the storage nodes, as the plan suggested, hold the rising node low and made the skew worse, and clocked inverters in place of the transmission gates left 58 ps at sf_cold. `doc/trials/latch_skew.md` records every variant.

### Thermometer decoder and binary path

The decoder realises Table 4.3 of *High-Speed Design of High-Resolution DACs* (section 4.4.1) with two gate levels from every input to every output. The gate list and every width come from the gate-sizing procedure (`doc/sizing/gates.md`), which sizes each gate to the reference inverter (0.42 and 1.16 / 0.15 µm) by the series and parallel W/L rules. A NAND gate stacks its n-channel devices with the first input nearest the output. The table itself is extracted from the thesis into `tests/fixtures/thermometer_code_table.tsv` by `tests/fixtures/extract_code_table.py`, and `penvane/code_table.py` reads it for the sizing procedure, the tests and the `decoder_tr` testbench.

The binary path gives each of the five binary bits an inverter and a NAND2 of the decoder's size with its second input tied high. Each binary latch input is therefore driven through two gate levels by the same output gate as most thermometer outputs. The binary path is still faster than the decoder, by up to 0.23 ns (ff_cold) to 0.49 ns (ss_cold) on the extracted cells, because the decoder's inputs fan out to several gates. The latches pass both halves on at the rising clock edge, but they stay open until their own clock falls, and that clock comes through `clock_buffer` after `clk`. The faster binary path therefore takes hold margin at the DAC's pins as well as setup time, because a new binary bit can reach its latch before the latch has closed.

Both cells are drawn by the `gate_row` primitive. See the logic layout section below.

### Logic layout

The latch, the decoder, the binary path and the clock buffer are drawn by one layout scheme (`penvane/primitives/logic_row.py`). The n-channel devices stand in a row over the ground rail, the p-channel devices in a row over the supply rail and its n-well tap, and a channel of metal1 tracks lies between the two rows. The p-channel device of each position sits over the n-channel device of the same position, with their diffusions lined up. A drain or gate that both devices share, such as an inverter's output or input, is therefore one straight metal2 column, and only nets that join several positions take a track. Tracks whose spans do not meet share a level. Where a column comes down from the p-channel row on one net and another comes up from the n-channel row on another net at the same place, the first net's track is placed above the second's, and a net list that needs both orders is refused. Series devices of a NAND stack are joined in metal1 between their facing terminals. A cell can leave a position empty in one row, so that a device with no partner, such as a latch keeper, stands alone. The first layout, one row with a track for every net across the whole cell, made the extracted decoder 0.74 ns slow at tt and the first latch's outputs 180 ps apart. The present one gave 0.51 ns and 62 ps. It also loads the latch outputs less, so the clock and data edges that couple into `q` and `qb` reach the switch gates more strongly. In `driver_tr` the 1 LSB output is kicked by 0.76 mV to 1.0 mV at those edges, against 0.66 mV with the one-row latch. The same layout with the earlier 0.42 µm transmission gates, or with both halves 0.84 µm wide, settled the 1 LSB output in 17.1 ns to 17.4 ns as well, so the kicks do not come from the wider p-channel halves. Placing the output inverters at the two ends of the row, which shortens the output tracks and moves them away from the clock and data tracks, left the kicks as they were and raised the latch skew to 114 ps at tt and 290 ps at ss_cold. The outputs move by about 20 mV at each edge, mostly through the storage nodes and the output inverters, and the switch gates follow by 4 mV to 6 mV.

### Guard ring

The `guard_ring` primitive draws a p+ tap ring in the substrate or an n+ tap ring in an n-well around an enclosed box, strapped with local interconnect and metal1, with tap strips across the box at a given pitch. It refuses a box whose middle lies more than 15 µm from a tap. The ring-continuity check (`python -m penvane.checks.ring build/gds`) reads each built GDS with KLayout, clips the tap to the ring's band and requires it, on its own, to form one closed loop around the enclosed box. The local interconnect of the ring is checked the same way as a separate rule. A gap in the tap under continuous metal therefore fails, and the check reports it as a ring gap.

### Layout

Each drawn cell places Magic's sky130 device generators with one finger and the gate contact on top, and wires them in the same Python code that lists the netlist devices. Sources and drains leave the devices on metal2 stubs, and rails run on metal1 over tap strips. Before anything is written, the drawing is checked for generated devices closer than 0.3 µm, for metal of two nets that touches or sits closer than 0.14 µm, and for a net whose metal falls apart into pieces. A fault that must reach LVS or DRC can therefore only be planted where these checks do not look, such as the layout template, an untagged shape or the guard ring, as the patches in `tests/faults/` do.

## The DAC

`python -m penvane.dac --out build` writes `build/spice/dac8.spice` from the parameter set `DAC8` in `penvane/dac/assembly.py`, and `make build` does it with the cells. The DAC has no layout yet, so the netlist is the schematic that the sign-off simulates.

| Port | Direction | Description |
|---|---|---|
| `d7` to `d0` | input | Offset-binary code, `d7` the MSB |
| `clk` | input | Conversion clock, buffered by `clock_buffer` for the twelve latches |
| `iref` | input | Reference current, 10 µA sunk into the block, and the node of every unit gate |
| `outp`, `outn` | output | Complementary output currents, `outp` carrying code × 2.5 µA |
| `vdda` | supply | Analog supply of the bias |
| `vddd` | supply | Digital supply of the decoder, the buffers, the latches and the drivers |
| `vss` | supply | Common ground and substrate |

The latches are transparent while their clock is high, and that clock lags `clk` through `clock_buffer`, which drives the clock inputs of all twelve latches. The code must therefore change well inside the low phase of `clk`. Change `d7` to `d0` 2.5 ns after a falling edge of `clk`, as the `step` and `sine` testbenches do. A code changed 1 ns after the falling edge reaches the binary latches while they are still open, so the binary half of the new code reaches the output a clock early. With the drawn cells other than `unit_array` extracted with R and C, that timing fails the `settling` row at ss_hot and the `sfdr` row at ss_cold.

The trim ports of the plan are not in the netlist yet, because the trim is not built.

The netlist holds one `unit_array` in the `hierarchical` sequence, with every unit its own instance, and the bias of `cascode_mirror`: a native cascode on each of the four reference units, the bias unit, the p-channel mirror and the replica stack that makes `vcas`. Each of the twelve sources has as many native cascodes as it has units, from its array net to its common source, and one switch pair of 0.42 µm per LSB. The unary sources `u1` to `u7` take the thermometer outputs `t1` to `t7` through `switch_driver_32`, so the thermometer code switches them in the order that the sequence chose. The binary sources take the outputs of `binary_buffer` through the switch driver of their own weight, `switch_driver_16` to `switch_driver_1`.

## Sizing

The sizes of the cells come from four procedures in `penvane/sizing/`, which run ngspice on the kit's models with two workers and write a report each to `doc/sizing/`. The sizes that the cells are drawn with are kept in `penvane/cells/sizes.py`, and a test requires them to equal the sizes that the committed reports chose.

| Procedure | Report | What it decides |
|---|---|---|
| `unit_area` | `doc/sizing/unit_area.md` | The unit size, from 200 mismatch samples of a pair at each of 25 sizes, as the smallest area with σ_unit of at most 1.1 % and 50 mV of headroom at 0.35 V at every corner. It chose W = 2.5 µm, L = 7 µm (σ_unit 1.01 %), because the plan's 1.5/6 µm gives 1.19 % |
| `cascode` | `doc/sizing/cascode.md` | The native cascode and the replica stack, from twelve candidates run as `current_cell` netlists at the six corners. It chose a 1/0.5 µm cascode and five 1/0.9 µm replica devices, the candidate with the largest worst margin |
| `switch_timing` | `doc/sizing/switch_timing.md` | The timing spread of the 1 LSB and 32 LSB switches by formula and by Monte Carlo with the planned driver, and the switch capacitance on one output against 0.2 pF |
| `gates` | `doc/sizing/gates.md` | The unit on-resistances at 1.5 V, the reference inverter and the NAND sizes of the thermometer decoder, with predicted and simulated delays |

## Testbenches

| Testbench | Figure | How it is measured |
|---|---|---|
| `unit_mc` | `iunit_ua` | Gates at 0.676 V (2.5 µA at tt) and drains at 0.35 V, current of unit 1 over 30 mismatch samples |
| `mirror_dc` | `ratio_error_pct` | 10 µA into `iref`, output swept from 0.5 V to the supply in 5 mV steps, largest of \|Iout × 4 / Iref − 1\| |
| `cell_dc` | `rout_mohm`, `compliance_v` | On gate at the supply, off gate at 0.9 V. The output is swept from 0 V to the supply. The compliance is the lowest output from which the current stays within 0.1 % of its value at the supply. The output resistance is taken from an AC point at 1 Hz at the minimum output, 0.319 V below the supply. The bench also prints `cs_v`, `unit_drain_v`, `vcas_v` and `cascode_vds_v` at the minimum output |
| `array_dc` | `systematic_error_lsb` | The four reference units in the cross take 10 µA from the supply with their drains on the gates, and every source drain is held at 0.35 V, with no mismatch. The figure is the largest deviation of a source from its weight times the mean unit, in LSB |
| `srd_dc` | `static_ua`, `level_margin_v` | Each weight (1, 2, 4, 8, 16 and 32 LSB) has one driver held low and one held high, each on its own supply ammeter, and the low driver holds the off switch of the switch pair of its weight, whose other gate is at the rail, with an ideal tail of 2.5 µA times the weight. A second pair of each weight sweeps its off gate to find the turn-off point, where the off switch carries 0.1 % of the pair's current. `static_ua` is the largest supply current of the twelve drivers and `level_margin_v` the smallest margin of the six weights, and the figures of each weight are printed as well. The rows over the range run at −40 °C and 85 °C with 1.425 V and 1.575 V at every corner. `benches/make_srd_dc.py` writes the deck |
| `latch_tr` | `hold_ps`, `skew_ps` | Clock at 100 MHz, high first. Hold instances change their data at offsets from −200 ps to +300 ps after the falling clock edge, and `hold_ps` is the smallest offset from which every instance keeps the value it stored, on both outputs. It may be negative. Two nominal latches each drive the two drivers of one weight as `switch_driver_N` wires them, `srd_1` into `current_cell` and `srd_32` into `current_cell_32`, each cell with 10 µA into `iref` and both outputs held at the supply less 0.16 V. `skew_ps` is the larger of the two latches' skews between the 50 % points of `q` and `qb` (`skew_1_ps`, `skew_32_ps`). The bench also prints the delay from the rising clock edge to each output and the droop of the storage nodes over a 5 ns low clock phase, both of the 32 LSB latch. `benches/make_latch_tr.py` writes the deck |
| `driver_tr` | `settle_ns`, `gate_peak_v`, `cascode_vds_min_v`, `edge_skew_ps` | The switch driver of each weight (1, 2, 4, 8, 16 and 32 LSB), clocked at 100 MHz with the data launched 2.5 ns after the falling edges, drives the current cell of its weight with its real mirror and bias. The outp current of each cell, scaled to the full scale of 637.5 µA (a gain of 255 over the weight), feeds 500 Ω from the supply in parallel with 1.2 pF. `settle_ns` runs from the moment this model output leaves a 0.5 LSB band around its old value to the last moment it is outside the band around its new value, the worst edge and weight, and `settle_W_ns` and `latency_W_ns` give each weight. `gate_peak_v` is the highest switch gate voltage and `cascode_vds_min_v` the lowest voltage across any output cascode through the edges. `skew_W_ps` is the 50 % time of weight W less that of 32 LSB on the edge where the difference is larger, positive when W is later, and `edge_skew_ps` the largest magnitude of them. `benches/make_driver_tr.py` writes the deck |
| `decoder_tr` | `delay_ns`, `table_errors` | The code steps through 57 codes, 2 ns each, so that each of the 56 transitions between two codes happens once, with 50 ps input edges. Every decoder output and every binary-path output drives the data input of an extracted latch held transparent. `delay_ns` is the time from the first input's 50 % crossing to the last 50 % crossing of any output, the slowest transition. `table_errors` counts the outputs that do not read as the table's value (above 90 % or below 10 % of the supply) before the next edge. The five binary inputs follow `c`, and the bench also prints `binary_delay_ns` and `path_skew_ns`, the largest difference between a decoder delay and a binary-path delay. `benches/make_decoder_tr.py` writes the deck |
| `linearity` | `dnl_untrimmed_lsb`, `inl_untrimmed_lsb`, `carry_error_lsb` | A command testbench (`python -m penvane.measure.linearity`) run once for each corner and mismatch sample. With the clock held high, so that the latches are transparent, one `.dc` sweeps a point index from 0 to 16. A behavioural source takes the code of each point from a table, and further behavioural sources make the eight data bits from the code. The sweep visits the 17 codes that the figures use in rising order, so that each point starts from the last: the cumulative codes 0, 1, 2, 4, 8, 16, 32, 64, 96, 128, 160, 192 and 224, the carry codes 31, 63 and 127, and 255. Each output runs through a 0 V ammeter and 500 Ω to `vdda`. The twelve source currents are taken at the cumulative codes, the 256 outputs are built from them by superposition, and the direct values are used at the major-carry codes 31, 32, 63, 64, 127 and 128. DNL and INL use the endpoint line in units of the average LSB, and `carry_error_lsb` is the largest difference between the direct and the superposed outputs at the six carry codes. The endpoint line keeps the superposed full scale, so the figures equal those that the same method gives on a sweep of every code, and the direct output at code 255 is compared with it in `full_scale_check_lsb`. Three separate operating points (codes 37, 128 and 201) must lie within 0.25 LSB of the superposed outputs, or the run fails. The sweep runs in ngspice's own mode, because under `ngbehavior=hsa` the sweep at tt needs 4,079 Newton iterations instead of 2,282, and falls back to gmin stepping 16 times instead of 4. `tests/test_linearity_modes.py` shows that both modes give the same output currents within 10 ppm at one code, and `tests/test_linearity.py` that the 17-code figures of one mismatch sample at tt agree with those of a 256-code sweep within 0.001 LSB |
| `sine` | `sfdr_db`, `sfdr_ideal_db`, `distortion_dbc`, `vcas_ripple_mv`, `idd_ma` | The clock runs at 100 MHz, high first, and each of the 64 codes of 7 sine cycles (round(127.5 + 124.4 sin(2π · 7n/64 + 0.0172))) is launched 2.5 ns after a falling edge. The run starts from the operating point of its first code, with one settling clock, and each output has 500 Ω to `vdda` and 1 pF to ground. The differential output is interpolated at 32 points a clock over the 64 clocks, and `sfdr_db` is taken over bins 1 to 32 with a rectangular window. `sfdr_ideal_db` is the same figure of the applied codes (60.35 dB). `distortion_dbc` is the largest spur of the record less the held codes through one pole, whose delay, pole, gain and offset are fitted by least squares and printed, against the record's fundamental. `vcas_ripple_mv` is the peak-to-peak of `vcas` over the 64 clocks, `vcas_settled_ripple_mv` the same at the end of each clock, and `idd_ma` the time average of the current from both supplies, loads included. `benches/make_sine.py` writes the deck, and `doc/trials/transient_cost.md` explains its transient set-up |
| `step` | `settle_ns`, `latency_ns` | The clock runs at 100 MHz, high first. Code 255 is launched at 7.5 ns, 2.5 ns after a falling edge, and taken at the 10 ns rising edge, and code 0 is launched at 17.5 ns and taken at 20 ns. The run starts from the operating point of code 0 and ends at 32 ns, and each output has 500 Ω to `vdda` and 1 pF to ground. `settle_ns` is taken on `outp` − `outn` (0.5 LSB is 1.25 mV) from the moment it leaves 0.5 LSB of its old value to the last moment it is more than 0.5 LSB from its new value before the next rising edge, the worse of the two edges. `latency_ns` runs from the rising clock edge to the 50 % point of the differential output. The bench also prints `settle_outp_ns`, the same settling on `outp` alone (0.625 mV band), and the largest excursion of the settled output in the 2 ns after the next falling clock edge, data edge and rising clock edge (`kick_fall_mv`, `kick_data_mv`, `kick_rise_mv`). `doc/trials/transient_cost.md` explains its transient set-up |
| `switch_mc` | `skew_ps` | Gate ramps of 150 ps between 0.9 V and the supply, in opposite directions, crossing at 1.075 ns. The figure is the time at which the two output currents are equal, less the gate crossing time, over 30 mismatch samples |

The post scripts in `penvane/measure/` read the raw files that each deck writes with spicelib, and fail on a missing file, a missing trace, a value that is not finite or a current of the wrong sign.

## Planted faults

The sign-off applies each patch to a copy of the project, rebuilds the cells it touches, and requires that a check which passed now fails.

| Fault | Patch | Caught by |
|---|---|---|
| `cascode_gate_open` | The layout template leaves out the bar that joins the cascode gates | `lvs` of `cascode_mirror` and `current_cell` |
| `output_short` | An untagged metal2 bridge joins the `outp` and `outn` pads of the switch pair | `lvs` of `switch_pair` and `current_cell` |
| `array_spacing` | The guard ring of the unit array moves 0.75 µm closer to the last column, so its tap sits 0.15 µm from the unit diffusion | `drc` of `unit_array` |
| `unary_half_width` | The netlist gives every unit of the unary source `u4` half the unit width | `spec:dnl_untrimmed` of `dac8` |
| `guard_ring_gap` | The tap of the array's guard ring is cut for 10 nm under the metal1 join of a tap strip, while its local interconnect and metal1 stay closed | `make check-rings`, which reports a ring gap |

## Results

The figures below come from `signoff run signoff/cells.toml` on the extracted netlists with R and C, in the CI run of commit 853d55e on 2026-12-20, with the sizes of `penvane/cells/sizes.py`. The worst corner is named in each row. The `unit_array` figure includes the drop in its ground mesh, because the extracted array carries the resistance of its rails and straps.

| Row | Limit | Worst | Where |
|---|---|---|---|
| `unit_matching` | σ/mean at most 1.5 % | 1.19 % | tt, 30 samples |
| `mirror_accuracy` | at most 2 % | 0.50 % | sf_cold |
| `cell_output_resistance` | at least 200 MΩ | 614 MΩ | ss_cold |
| `cell_compliance` | at most 1.05 V | 0.741 V | ff_cold |
| `switch_timing_spread` | σ at most 20 ps | 5.1 ps | tt, 30 samples |
| `array_systematic_error` | at most 0.1 LSB | 0.0063 LSB | ff_cold |
| `srd_static_current` | at most 10 µA | 4.91 µA | ff_cold |
| `srd_static_range` | at most 10 µA | 4.91 µA | ff_cold, −40 °C, 1.575 V |
| `srd_level_margin` | at least 0.1 V | 0.169 V | sf_cold, 85 °C, 1.425 V |
| `latch_hold` | at most 1000 ps | −50 ps | ff_cold |
| `driver_gate_peak` | at most 1.8 V | 1.61 V | ff_cold |
| `driver_cascode_vds` | at least 0.15 V | 0.192 V | ss_hot |
| `decoder_delay` | at most 1.5 ns | 0.78 ns | ss_cold |
| `decoder_table` | 0 errors | 0 | every corner |

`latch_hold` is the latch's own hold time at its clock pin, not the DAC's hold time at `clk` (see The DAC).

Two rows of the same run are not met and stay in `signoff/pending` with their figures. `driver_settling` (at most 4.5 ns) is 17.0 ns to 17.2 ns, because the clock and data edges that follow a step kick the 1 LSB output by 0.76 mV to 1.0 mV, beyond its 0.625 mV band. `driver_edge_skew` (at most 20 ps) is 14 ps to 58 ps.

The DAC's rows are held on the schematic until the DAC has a layout, and they stay in `signoff/pending` until then. The figures below come from `signoff run signoff/dac8.toml` on the schematic, in the CI run of commit 197e95a on 2026-12-20. The 17-code sweep gave the static figures of the former 256-code sweep within 0.00011 LSB when both benches were run at tt, ss_cold and ff_cold.

| Row | Limit | Worst | Where |
|---|---|---|---|
| `dnl_untrimmed` | at most 0.5 LSB | 0.0077 LSB | sf_cold |
| `dnl_untrimmed_mc` | at most 0.5 LSB | 0.247 LSB | tt, 30 samples |
| `carry_consistency` | at most 0.1 LSB | 0.0051 LSB | sf_cold |
| `settling` | at most 5 ns | 3.50 ns | ss_cold |
| `sfdr` | at least 48 dB | 60.29 dB | fs_hot |
| `supply_current` | at most 1.2 mA | 0.738 mA | ff_cold |
| `inl_untrimmed` (stretch) | at most 0.5 LSB | 0.0124 LSB | ss_cold |
| `inl_untrimmed_mc` (stretch) | at most 0.5 LSB | 0.277 LSB | tt, 30 samples |
| `sfdr_stretch` (stretch) | at least 55 dB | 60.29 dB | fs_hot |

Two rows of the same run are not met. `vcas_ripple` (at most 0.36 mV) reads 12.2 mV to 51.1 mV peak to peak, because the schematic's bias has no decoupling yet. The switching edges kick `vcas` for about a nanosecond, and between the edges it moves 3.0 mV to 4.1 mV (`vcas_settled_ripple_mv`). The stretch row `distortion` (at most −80 dBc) is met at fs_hot only, with −71.6 dBc at ss_cold. The applied codes alone give an SFDR of 60.35 dB (`sfdr_ideal_db`), so `sfdr_db` shows the quantisation of the stimulus, and `distortion_dbc` is the figure that shows the DAC's own distortion.

| Corner | `settle_ns` | `latency_ns` | `settle_outp_ns` | `sfdr_db` | `distortion_dbc` | `vcas_ripple_mv` | `idd_ma` |
|---|---|---|---|---|---|---|---|
| tt | 3.41 | 1.05 | 3.53 | 60.50 | −75.4 | 16.6 | 0.710 |
| ss_hot | 3.44 | 1.26 | 3.63 | 60.38 | −78.3 | 12.8 | 0.694 |
| ss_cold | 3.50 | 1.48 | 3.62 | 60.48 | −71.6 | 41.2 | 0.701 |
| ff_cold | 3.40 | 0.93 | 3.44 | 60.32 | −73.7 | 22.2 | 0.738 |
| sf_cold | 3.46 | 1.36 | 3.42 | 60.70 | −75.7 | 51.1 | 0.714 |
| fs_hot | 3.39 | 0.96 | 3.63 | 60.29 | −81.3 | 12.2 | 0.713 |

On a stand-in of the DAC with its drawn cells extracted (capacitance only), the latency rose to 2.30 ns at tt and 3.81 ns at ss_cold, and the SFDR fell to 57.8 dB at ss_cold, because `clock_buffer` drives the extracted clock inputs of the twelve latches. `doc/trials/transient_cost.md` gives these runs, and the clock tree of the digital section must be sized on its own extraction.

With no mismatch the full scale is 638.15 µA at tt, 0.1 % above 637.5 µA. An operating point of the netlist at tt puts the drains of the reference units about 13 mV below those of the source units (0.389 V against 0.402 V for `u1`), which can explain a difference of this size through the units' output resistance. The planted `unary_half_width` fault gives a DNL of 18.0 LSB to 19.0 LSB.

The 30 samples of `unit_matching` give σ/mean to about ±13 %. The unit-area procedure measured 1.01 % for the same unit over 200 samples.

| Corner | Cascode gate (V) | Unit drain (V) | Switch source (V) | Cascode Vds (V) |
|---|---|---|---|---|
| tt | 0.331 | 0.398 | 0.736 | 0.338 |
| ss_hot | 0.346 | 0.393 | 0.617 | 0.225 |
| ss_cold | 0.342 | 0.296 | 0.564 | 0.268 |
| ff_cold | 0.310 | 0.383 | 0.841 | 0.459 |
| sf_cold | 0.212 | 0.311 | 0.734 | 0.423 |
| fs_hot | 0.412 | 0.444 | 0.734 | 0.290 |

The headroom table comes from `cell_dc` at the minimum output, run with `signoff sim signoff/cells.toml cell_dc --corner NAME` on the same extracted netlist.
