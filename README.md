# Penvane

Penvane is a Python library that generates matched analog layout primitives for the SkyWater sky130A process. Each primitive is one parameter set, and from that set the library writes both the SPICE subcircuit (a Jinja2 template) and the layout (a Magic Tcl script that places Magic's sky130 device generators and wires them). The library is proven on `dac8`, an 8-bit segmented current-steering DAC with a 4-bit trim on each unary source, at 1.5 V ±5 %, −40 to 85 °C and 100 MS/s.

## Use

You need two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Creates `.venv`, installs the Python packages, writes every netlist and layout into `build/` and runs `signoff run` on `signoff/cells.toml` and `signoff/dac8.toml` |
| `make test` | Creates `.venv`, installs the Python packages and runs the tests |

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
| Python 3.11 | The library, with jinja2, numpy and pytest from PyPI |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which holds every figure not yet met and every cell, fault and view not yet built.

## Layout of the repository

| Path | Contents |
|---|---|
| `penvane/kit.py` | Kit paths from `$PDK_ROOT` and the model bins of each device |
| `penvane/primitives/` | One parameter set per file, with its templates in `penvane/templates/` |
| `penvane/cells/` | Circuit cells drawn from the primitives |
| `penvane/measure/` | The testbenches' own measurements |
| `benches/` | Sign-off testbenches |
| `signoff/` | Sign-off configurations, the locked limits and the pending list |
| `views/spice/` | Committed netlists |
| `doc/` | Design review table, trials and reports |

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `unit_row` | Four `nfet_01v8_lvt` units (W = 1.5 µm, L = 6 µm) with one dummy at each end and a substrate tap under the `vss` rail | `d1` to `d4` (drains, metal2), `g` (common gate, metal1), `vss` (sources, dummies and substrate, metal1) |
| `unit_row_f2` | The same row with each unit drawn as two fingers of W = 0.75 µm | As `unit_row` |

`unit_row_f2` passes DRC, LVS and extraction in the sign-off run. No testbench measures it yet, and its figures come with the sizing of the unit.

Every unit is its own netlist instance, never one instance with `m=N`. The kit draws one mismatch sample per instance, so a shared instance would give every unit the same draw.

## Testbenches

| Testbench | Figure | How it is measured |
|---|---|---|
| `unit_mc` | `iunit_ua` | Gates at 0.735 V (2.5 µA at tt) and drains at 0.35 V, current of unit 1 over 30 mismatch samples |
