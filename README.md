# loopsizer

loopsizer sizes a second-order continuous-time delta-sigma modulator and its op-amps from one specification, on SKY130 and SG13G2, for the least silicon area, and lays out the SKY130 modulator so that it passes sign-off. It is meant for audio and sensor front ends on microcontroller chips.

The modulator is a CRFF loop with a 1-bit quantizer, clocked at 32 MHz for a 250 kHz band (OSR 64) from 1.8 V. Today the flow converts the specification's DT prototype NTF into the CT loop's coefficients and RC products (`build/<spec>/coefficients.json`, see `doc/conversion.rst`), has a behavioural model of the fully differential loop with its SNDR estimate, which writes the op-amps' requirements and a datasheet of the loop (`build/<spec>/datasheet.md`, see `doc/behavioural.rst`), chooses the integrators' and the summer's resistors and capacitors for the least area under the noise budget, iterated with the sizer of the three op-amps (`doc/passives.rst`, `doc/opamp.rst`), and builds the op-amps on SKY130: netlists from the sizing data, Magic layouts, and their sign-off at the specification's corners and at the worst crossings of its ranges. The SG13G2 op-amps and passives are sized, and its op-amps are simulated on their schematics. The other steps are listed as open items in `signoff/pending`.

## Commands

Set up a fresh machine and run the main job on the default specification:

    make design

Run the unit tests, build every netlist and layout from source, and run sign-off:

    make test

`.ci/run` installs what the tests use and calls `make test`. `make test` builds the gm/ID tables and every view, runs the unit tests and signs off four configurations: `signoff/ctdsm_sky130.toml` at the locked corners, `signoff/opamp_crossings.toml` at the worst crossings of the specification's ranges, and the project's own `signoff/summer_startup.toml` (the summer's power-up) and `signoff/integrator_step.toml` (the first integrator at the DAC edges). It then prints the SG13G2 op-amp's rows with `signoff sim` on its schematic (`make sg13g2`).

Rewrite the committed passives and sizing files in `sizing/<kit>/` and the committed netlists and bench includes in `netlist/<kit>/`. It runs the design command (without layout on SG13G2), which iterates the passives and the op-amp sizer (`doc/passives.rst`), copies what it wrote in `build/<spec>/sizing/` into `sizing/<kit>/` and renders the committed netlists again. `make design` writes the same files into `build/<spec>/sizing/`, and sign-off compares the two for SKY130:

    make sizing
    make sizing SPEC=specs/ctdsm_sg13g2.toml

Render the netlists and layouts from the committed sizing alone, without the behavioural runs and the sizer (the `tail_quarter_width` fault builds this way):

    make views

Run the op-amp bench at all 81 crossings of the ranges on the extraction, outside CI (about 27 minutes on 8 cores for the three op-amps, `runs/opamp_crossings.md`):

    make crossings

It rewrites `runs/opamp_crossings.md` and the limits of `signoff/opamp_crossings.toml`.

Run the conversion's pulse-response proof alone (the `feedforward_sign_flip` fault runs this), and print the coefficients of the prototypes that the conversion tests use into `runs/conversion_table.txt`:

    make proof-conversion
    make conversion-table

Build the gm/ID tables of both kits' core devices at three corners into `build/gmid/` (about 40 s on 8 cores, `runs/gmid.md`):

    make gmid

Measure the behavioural model's cost per clock period beside pydsm, outside CI (`runs/behavioural_speed.md`):

    make bench-behavioural

## What the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches at every corner and the planted faults. It is installed on the machine, not in this repository. Only a last line of `SIGNOFF PASS` is signed off |
| ngspice | benches and the unit tests' simulations |
| Magic | layout, with the SKY130 device generators |
| Netgen | LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff` |
| SKY130 PDK | models and rules, found under `$PDK_ROOT/sky130A` |
| SG13G2 PDK | models for the gm/ID tables, found under `$PDK_ROOT/ihp-sg13g2` |

Python 3.11 with numpy, scipy, jinja2, matplotlib, pydsm, pygmid and pytest. pydsm builds a C extension against the system's CBLAS, so the apt package libopenblas-dev must be installed first (`.ci/run` installs both). The study in `studies/summer_pole` also needs sympy. Every package the plan names is served, so nothing was replaced. `tomllib` from the standard library reads the TOML files.

## Layout of the repository

| Path | Contents |
|---|---|
| `specs/` | specifications; `ctdsm_sky130.toml` is the default |
| `sizing/<kit>/` | device sizes of each cell, written by the sizer, with its design point and predicted figures |
| `src/loopsizer/` | the flow, its netlist templates and checks |
| `netlist/<kit>/` | rendered netlists, committed and compared with the ones CI builds |
| `layout/sky130/` | Magic scripts that draw each cell |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the DT-to-CT conversion, the behavioural loop, the op-amp hand calculation and the design-review table |
| `runs/` | records of sign-off runs and their cost |
| `studies/` | design studies that back rows of the design-review table |

Built files go to `build/`, which is never committed.
