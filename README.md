# edge-predict-sizer

edge-predict-sizer is a library of Output Prediction Logic (OPL) row cells for IHP SG13G2 at 1.2 V, and the Python loop that sizes, draws, extracts and characterises them. An OPL gate is a static CMOS inverting gate with two clocked devices added: an nMOS footer in series with the pull-down and a precharge pMOS in parallel with the pull-up, both gated by CLK. While CLK is low the output is precharged high, and while CLK is high the gate evaluates as an ordinary static gate (Output Prediction Logic, sections II and III). The cells share rows, rails and tracks with sg13g2_stdcell and are placed beside the kit's flip-flops.

## 1 Cells

The cells drawn so far are listed below. Both are single-height cells on the kit's CoreSite (0.48 x 3.78 um), with sizes marked initial in cells/sizes.toml until the sizing loop writes them.

| cell          | function           | width (sites) | area (um2) | nearest kit cell |
|---------------|--------------------|---------------|------------|------------------|
| opl_inv_1     | Y = !(CLK & A)     | 4             | 7.2576     | sg13g2_inv_1     |
| opl_nand2_1   | Y = !(CLK & A & B) | 5             | 9.072      | sg13g2_nand2_1   |

The areas are the lvs figures of `signoff run signoff/opl.toml`. Every other cell of the plan, and every step not built yet, is a row of signoff/pending.

## 2 Set-up and use

Two commands do all set-up on a fresh machine, from the repository root:

| command     | what it does                                                                                          |
|-------------|-------------------------------------------------------------------------------------------------------|
| `make`      | main job: makes the Python 3.12 environment in .venv and builds schematics, layouts and views in build/ |
| `make test` | makes .venv, builds as `make` does, then runs the tests (pytest) and `signoff run signoff/opl.toml`     |

The kit is read from `$PDK_ROOT/ihp-sg13g2`, and PDK_ROOT defaults to /opt/pdk when it is not set.

Each step can also be run on its own with the targets below. Every target except `clean` makes .venv first when it is missing.

| target    | what it does                                                                  |
|-----------|-------------------------------------------------------------------------------|
| `venv`    | makes the Python environment in .venv (section 3)                             |
| `circuit` | writes the schematics and the CDL netlist into build/schematic and build/cdl  |
| `layout`  | draws the layouts into build/gds                                              |
| `lef`     | writes the LEF views of the layouts in build/gds into build/lef               |
| `verilog` | writes the Verilog models into build/verilog                                  |
| `update`  | builds the whole library, then copies the LEF, CDL and Verilog views from build/ into lef/, cdl/ and verilog/, where they are committed |
| `pytest`  | runs the tests                                                                |
| `signoff` | builds as `make` does, then runs `signoff run signoff/opl.toml`               |
| `clean`   | removes build/                                                                |

CELLS limits the build steps to the named cells, for example `make layout CELLS=opl_nand2_1`, and several cells are given as `CELLS="opl_inv_1 opl_nand2_1"`. The tests and `signoff` always cover the whole library, and `update` ignores CELLS.

Every build describes and draws its cells before it writes a view, writes the views into a staging folder and moves them into build/ only when all are written, so a bad size leaves build/ as it was. The CDL in build/cdl always holds every cell of the library. The build records its cells, steps, sizes file and the hash of each view in build/views.json. `edge-predict-sizer update` copies views only from a build of every cell and every step, made from cells/sizes.toml as it is now, whose files are all unchanged since. It never removes a committed view, and it refuses a CDL that lacks a cell that the committed one holds. `edge-predict-sizer build --sizes FILE` draws from another sizes file, which update then refuses.

The CI job is `.ci/run`, which installs any missing machine packages, runs `make test`, prints signoff/pending and the wall and CPU time of every step, and fails when `make test` fails or the CPU time exceeds the budget of 110 minutes. The times are kept in build/steptimes.tsv. Every `make test` empties that file first and then adds one row for each step, in the order install (`make venv`), views, pytest and signoff. It stops at the first step that fails.

The tools below must be on the machine, and `.ci/run` stops with an error naming any that is missing.

| tool                          | used for                                                                |
|-------------------------------|-------------------------------------------------------------------------|
| `signoff`                     | the project's sign-off: DRC, abutment, LVS, extraction, LEF, logic and faults |
| KLayout, Magic, Netgen        | run by `signoff` on the kit's decks                                     |
| ngspice 45                    | logic check and the review simulations                                  |
| Icarus Verilog                | the check of every Verilog model against its transistor network         |
| OpenROAD                      | the test that reads the LEF views with the kit's LEF                    |
| chattr (e2fsprogs)            | the read-only folder tests, which run as root in CI                     |
| Python 3.12, uv               | the layout generator (uv is installed into .venv from PyPI)             |
| IHP SG13G2 under `$PDK_ROOT`  | rule data, device models and decks                                      |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that fails is on signoff/pending, which is the state of the library today.

## 3 Python environment

.venv is made with the Python 3.12 given as PYTHON312, on the make command line or in the environment (`make PYTHON312=/path/to/python3.12`), and otherwise with the `python3.12` found on PATH. pyenv's `python3.12` shim does not run while 3.12 is not one of pyenv's selected versions, so a shim that fails is asked for its 3.12 with PYENV_VERSION=3.12. When no Python 3.12 is found that way, make stops with an error that names PYTHON312.

The first `make` downloads the packages from PyPI and installs them into .venv, which then holds about 1.1 GB (1.1G from `du -sh .venv` after a complete install). .venv is made again from the start whenever pyproject.toml changes.

The generator draws with gdsfactory 9.51 and the kit's layer names from ihp-gdsfactory 2.0.1, which is installed with `--no-deps`. Installed that way it does not import, so the packages that it imports are installed beside it by name: pdk-schema, gplugins[sax] 2.1 and scikit-rf. Rule values are read from the kit's DRC rule data, not from ihp-gdsfactory's technology, whose Metal1 and Metal2 width and spacing are wrong.

## 4 Repository

The repository is laid out as below.

| path                 | contents                                                      |
|----------------------|---------------------------------------------------------------|
| edge_predict_sizer/  | circuit descriptions, row template, layout generator, LEF and Verilog writers, build and update of the views |
| cells/sizes.toml     | device widths, with their status and reasons                  |
| lef/, cdl/, verilog/ | committed views, each written by the generator named in its header |
| signoff/             | opl.toml (sign-off configuration) and pending (open items)    |
| benches/review/      | schematic decks of the second design review                   |
| doc/                 | design review table and review simulations                    |
| tests/               | pytest tests, tests/cases (own inputs), tests/faults (patches of deliberate test bugs) |
| tools/steptime.py    | times each build step for the CI budget                       |
