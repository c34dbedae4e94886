# Sailet

Sailet is a Python layout-primitive library for the IHP SG13G2 process and the two RF blocks built from it, a 5-bit switched-capacitor power amplifier (SCPA) core and its bias and LO buffer, for a 2.4 GHz digital I/Q transmitter test tile. Every cell is described once in Python. The description renders a Jinja2 SPICE subcircuit (the schematic that LVS compares against) and a Magic 8.3 Tcl script that places the kit's own device generators, wires them and writes the GDS.

## 1 Commands

The two commands below do all of the set-up, including the Python packages.

| Command | What it does |
|---|---|
| `make` | The main job. Installs the Python packages into `build/venv`, builds every netlist and layout, runs the project's own layout checks and `signoff run` on every configuration and prints each verdict, its wall time and `signoff/pending`. |
| `make test` | The test command. Does the same build, runs the project's own layout checks and pytest on `tests/`, then runs `signoff run` on every configuration. It fails when an own check or a test fails, or when any configuration ends in SIGNOFF FAIL or SIGNOFF ERROR. |

CI runs `.ci/run`, which installs the system packages it needs and calls `make test`.

`make study` renews the generated tables and plots of the beta study in `doc/` (`scpa_study_figures.rst` and `scpa_study_eta_*.svg`) and runs the 31-unit transients that check the phasor model. It takes several core-minutes a run and is not part of CI.

`build/venv/bin/python -m sailet.scpa.bench_check --out build/bench_check -j 2` compares the codes bench's KLU solver and 5 ps step with the default solver at 0.5 ps, measures its settling against a code held for 36 periods, and compares codes 0 to 4 with the same codes after a 30-period start-up (`doc/scpa_core.rst`, section 6). `--parts` picks some of the three and `--corner` the corner. Its slowest run takes tens of core-minutes, and it is not part of CI.

`build/venv/bin/python -m sailet.scpa.cost CELL ...` counts the devices of the extracted netlists in `build/extracted/` (written by `signoff extract signoff/scpa.toml CELL`) and times a 10-period transient of each block on one core. With `--core` it joins the extracted blocks under the core's own subcircuit, finds and saves the operating point at code 31 on the codes bench's feed, and gives the MOS count, equations, Newton iterations a time point and CPU seconds a period of three 3-period runs from that point (their medians) at tt and ss_hot; `--extract signoff/scpa.toml` first times `signoff extract` of each block. It is not part of CI.

## 2 Sign-off

Sign-off is the machine's `signoff` command, configured by `signoff/NAME.toml` for each configuration. Each configuration includes its locked limits file `signoff/NAME.limits.toml`, which is a copy of the locked specification and is never edited here. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, with its reason.

| Configuration | Content | Cells built now |
|---|---|---|
| `primitives` | lv MOS mirrors and pairs, npn13G2 pairs, rppd strings, cap_cmim arrays, guard rings | `nmos_mirror`, `pmos_mirror`, `nmos_pair`, `pmos_pair`, `npn_pair`, `rppd_string`, `cmim_array`, `substrate_ring` and `buried_ring`, each `_small` and `_large` |
| `scpa` | 5-bit SCPA core | `scpa_unit`, `scpa_registers` (boundary registers and clock selection), `scpa_lo_tree`, `scpa_decap`; `scpa_core` as a schematic only (not assembled yet) |
| `bias` | delta-VBE reference, tail mirrors, CML quadrature LO buffer | none |
| `tile` | bias, LO buffer and the I and Q cores on one output | none |

## 3 Tools

The tools below must be installed on the machine. The versions are those of the build machine on which the figures in `doc/` were made.

| Tool | Version | Use |
|---|---|---|
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | as installed | device generators, models, DRC and LVS decks |
| Magic | 8.3.629 | layout from the generated Tcl, extraction |
| netgen | 1.5.321 | LVS, called by `signoff` |
| KLayout and its Python module `klayout` | 0.30 | DRC, called by `signoff`, the npn13G2 PCells of the kit, the project's own ring checks, and GDS reads in the tests |
| ngspice | 45 | every bench, one thread a run |
| `signoff` | 1.6c | the project's sign-off |
| Python with `venv`, GNU make, patch | 3.11 | build and tests |

The Python packages are listed in `requirements.txt` (Jinja2, numpy, scipy, pytest) and are installed by `make`. OpenVAF, which will compile the Verilog-A handover models, is not used yet.

## 4 Layout of the repository

| Folder | Content |
|---|---|
| `sailet/` | cell descriptions, the Magic Tcl writer and the kit facts |
| `sailet/primitives/` | the primitive library and its two sizes (`catalogue.py`) |
| `sailet/checks/` | the project's own layout checks: `taps.py`, the closed-ring check that stands in for lvs on ring-only cells, and `rings.py`, the guard-ring check of HBT pairs and capacitor arrays |
| `sailet/pcells.py` | the devices placed from the kit's KLayout PCells |
| `sailet/fixups/` | GDS fix-ups run by `make` after Magic (`extblock.py`) |
| `sailet/templates/` | Jinja2 SPICE templates, one for each cell |
| `benches/` | ngspice decks run by `signoff` |
| `sailet/measure/` | post scripts of the benches (`codes_post.py`, `sign_post.py`, `sign_hold_post.py`, `registers_post.py`), product code with tests |
| `models/` | the project's own models for testbenches |
| `signoff/` | configurations, locked limits files and the pending list |
| `tests/` | pytest cases, with inputs written here in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` |
| `doc/` | datasheets (`scpa_unit.rst`, `scpa_core.rst`, `primitives.rst`), the beta study (`scpa_study.rst`) and the design review table (`design_review.rst`) |

Nothing under `build/` is committed.
