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
| `make test` | builds as `make` does, then runs the tests (pytest) and `signoff run signoff/opl.toml`                  |

`make update` copies the rebuilt LEF, CDL and Verilog views from build/ into lef/, cdl/ and verilog/, where they are committed. `make layout CELLS=opl_nand2_1` rebuilds one step for one cell. The CI job is `.ci/run`, which installs any missing machine packages, runs `make test`, prints signoff/pending and the wall and CPU time of every step, and fails when the CPU time exceeds the budget of 110 minutes.

The tools below must be on the machine, and `.ci/run` stops with an error naming any that is missing.

| tool                          | used for                                                                |
|-------------------------------|-------------------------------------------------------------------------|
| `signoff`                     | the project's sign-off: DRC, abutment, LVS, extraction, LEF, logic and faults |
| KLayout, Magic, Netgen        | run by `signoff` on the kit's decks                                     |
| ngspice 45                    | logic check and the review simulations                                  |
| Icarus Verilog                | the Verilog model tests                                                 |
| Python 3.12, uv               | the layout generator (uv is installed into .venv from PyPI)             |
| IHP SG13G2 under `$PDK_ROOT`  | rule data, device models and decks                                      |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that fails is on signoff/pending, which is the state of the library today.

## 3 Python environment

The generator draws with gdsfactory 9.51 and the kit's layer names from ihp-gdsfactory 2.0.1, which is installed with `--no-deps`. Installed that way it does not import, so the packages that it imports are installed beside it by name: pdk-schema, gplugins[sax] 2.1 and scikit-rf. Rule values are read from the kit's DRC rule data, not from ihp-gdsfactory's technology, whose Metal1 and Metal2 width and spacing are wrong.

## 4 Repository

The repository is laid out as below.

| path                 | contents                                                      |
|----------------------|---------------------------------------------------------------|
| edge_predict_sizer/  | circuit descriptions, row template, layout generator, LEF and Verilog writers |
| cells/sizes.toml     | device widths, with their status and reasons                  |
| lef/, cdl/, verilog/ | committed views, each written by the generator named in its header |
| signoff/             | opl.toml (sign-off configuration) and pending (open items)    |
| benches/review/      | schematic decks of the second design review                   |
| doc/                 | design review table and review simulations                    |
| tests/               | pytest tests, tests/cases (own inputs), tests/faults (patches of deliberate test bugs) |
| tools/steptime.py    | times each build step for the CI budget                       |
