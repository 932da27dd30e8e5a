# rhbd

rhbd is a radiation-hardened standard-cell library for the IHP SG13G2 130 nm process, made for
detector front-end logic. Every cell is generated in Python from its transistor netlist and a
rule table. The generator draws guard rings around both device rows, spaces devices wider than
the kit's minimum rules, keeps each gate a straight poly stripe and places the cells on a row
template 5.88 um high, taller than the kit's 3.78 um rows. The library's area, delay, power and
critical charge are reported beside the kit's own cells (sg13g2_stdcell).

## Quick start

Two commands do all of the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | makes the Python environment in build/venv, builds every cell and view into build/ and runs the sign-off |
| `make test` | runs the unit tests, rebuilds every cell and view from source (layout, extraction, characterisation, Liberty and Verilog), runs the template proofs, runs `signoff run signoff/rhbd.toml`, the routed block's flip-flop and antenna checks, the flip-flop's hand check and the study check |

`make test` is the test command of this project, and `.ci/run` calls it. Every target runs from
the project root. The library built by
every target is the cell list of signoff/rhbd.toml, so a cell folder under cells/ whose layout
is not drawn yet stays out of the build. Other targets are
`make cells` (layouts, LEF and device records of every cell), `make lib` (extraction by
`signoff extract`, characterisation at both corners, the Liberty files and the Verilog models),
`make hand` (the flip-flop's CLK to Q delay in the Liberty file against a deck of its own),
`make placement` (the placement and drain spacing tables of the datasheet, from the recipes),
`make study` (the drain spacing of both DICE flip-flops measured on the GDS by `rhbd.spacing`,
their single-strike screen by `rhbd.seu` at tt and ss, the critical-charge searches of
`rhbd.qcrit` at tt and ss, whose tables go to doc/study with the digests of the netlists they
were made from, and the tables of doc/seu_study.rst written from all three; the searches take
about an hour of one core at each corner, so `make test` runs `make study-check` instead, which
measures the spacing and the screen again, holds the committed critical-charge tables to the
netlists just extracted by their digests, runs the gate searches again and checks one value of
each kind by a sweep of charges around it),
`make kit-extract` (the kit cells that the study strikes, extracted by `signoff extract` from the
kit's own layouts),
`make block-check` (every flip-flop of the routed block's netlist build/block/6_final.v is either
instantiated by name in the design's source or a separation-topology cell of `separation_cells`
in rules/rhbd.toml; it prints each flip-flop cell with its count and how many are named),
`make antenna-check` (OpenROAD's check_antennas on the routed block build/block/6_final.odb, which
fails on any net or pin violation, on a log without the check's two result lines and on a
missing database),
`make views` (copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/ for commit),
`make compare` (the kit comparison table of the datasheet, from lib/), `make block` (the routed
block rhbd_demo, by OpenROAD-flow-scripts on a copy of the kit's platform with the rhbd overlay of
flow/platform), `make proofs` (the template proof cells of tests/cases, checked by
`signoff run signoff/template.toml --only drc` in the kit's DRC decks) and `make lock`, which
copies the locked limits file into signoff/ and is never called by CI.

## Python environment and copies

`make venv` installs only the dependencies named in pyproject.toml (klayout, numpy and pytest)
into build/venv. The rhbd package itself is not installed. Every command runs as
`build/venv/bin/python -m rhbd...` from the project root, so it imports the package of the tree it
is started in, reads that tree's cells/, rules/ and signoff/, and writes into that tree's build/.
A moved checkout, or a copy made with its build folder (`cp -a`, as signoff makes one for each
fault), therefore builds into itself and never touches the original.

Before any target runs, `make venv` checks build/venv with `python -m rhbd.environment`. A venv
whose Python is gone, which lacks klayout or numpy, or which holds an installed rhbd package (an
older `pip install -e .` above all, which would point at the tree it was made in) stops the
target with a message naming the fault. The remedy is to remove build/venv and run `make venv`.
`tests/test_copy.py` copies a small project tree with its venv, builds a cell there and checks
that the original build/ is unchanged.

## Tools

The project needs the tools below on PATH and the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk).

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification rows and the routed block |
| KLayout, Magic, Netgen, OpenSTA, Yosys | run by `signoff` |
| ngspice | run by `signoff` and by the characteriser, with the kit's OSDI models |
| OpenROAD-flow-scripts, OpenROAD, Yosys | the routed block (`$FLOW_HOME`, default /opt/orfs/flow) |
| Python 3.11 | the rhbd package, with klayout and numpy from PyPI in build/venv |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in signoff/pending with its reason. That list also holds every cell,
view, bench, fault and study row of the specification that is not built yet, and CI prints it at
the end of every run. No release is cut while it holds a row.

## Layout engine

Cells are drawn by the project's own klayout.db engine (`python -m rhbd.layout NAME`). It places
the devices of each row in islands at the hardening pitches, draws the rings, rails, wells and
implants of the template, and joins every net with a maze router on a 20 nm Metal1 grid that keeps
the kit's Metal1 spacing to every other net. In the flip-flops the router also uses Metal2 and
Via1, all of it OBS in the LEF. The flip-flop takes about three minutes of one core to route.

The plan named LibreCell's lclayout 0.0.18 as the first engine. `make lclayout-trial` runs it on
INV_X1 and NAND2_X1 at unit widths of 0.48 um and 0.96 um (`LCLAYOUT_UNITS`), checks every layout
it writes against the row template and in the kit's DRC decks, and writes its records to
build/lclayout/trial.json. The results and the reason lclayout was not taken are given in the
rhbd datasheet (Section 4, Layout engine).

The trial runs in an environment of its own, build/venv-lclayout, with lclayout 0.0.18 and
klayout 0.29.12 from PyPI. klayout 0.29.12 is used because lclayout 0.0.18 stops in its notch
filling under 0.30.12, the release of build/venv, with a RuntimeError about conversion
constructors in Region.__iadd__. The rhbd package is taken from the source tree there through
PYTHONPATH, since installing it would bring in the main klayout pin. `make venv` does not build
this environment and CI never runs the trial. The trial also needs `setarch` (util-linux),
because lclayout's layout changes from run to run unless address randomisation is off.

## Layout of the repository

| Path | Contents |
|---|---|
| rhbd/ | the Python package (rule loader, netlist and recipe readers, layout generator, LEF writer, characteriser, Liberty and Verilog writers, kit comparison, the flip-flop write bench, the drain spacing measurement, the strike engine, the critical-charge search, the routed block's flip-flop check and the study tables) |
| rules/rhbd.toml | row template and hardening rules |
| cells/NAME/ | schematic and recipe (function, drive, kit match, pins, placement) of each cell |
| flow/ | platform overlay (flow/platform) and the demo block (flow/designs/rhbd_demo) |
| lef/, lib/, verilog/ | committed LEF, Liberty (tt and ss) and Verilog views, written by `make views` and compared with build/ by signoff |
| signoff/ | rhbd.toml, template.toml (the template proofs), the locked rhbd.limits.toml and the pending list |
| tests/ | unit tests, with inputs written here in tests/cases (test cells, template proof cells, review decks) and the fault patches of signoff/rhbd.toml in tests/faults |
| doc/ | datasheet.rst, kit_comparison.rst (written by `make compare`), the placement tables (written by `make placement`), seu_study.rst with its tables in seu_spacing.rst, seu_screen.rst and seu_qcrit.rst and the critical-charge tables of doc/study (written by `make study`) and design_review.rst |
