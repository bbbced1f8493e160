# elementcml

elementcml is a library of MOS current-mode logic (MCML) cells for IHP SG13G2. The cells draw a constant supply current, so they can sit beside an analog front end on a 1.2 V block. Every signal is a differential pair, and every cell is a double-height row cell that abuts the kit's sg13g2_stdcell rows.

## Set-up

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice, Python 3.11 and `$PYTHON_EXE` (a Python with the klayout module, for the kit's own scripts). You also need the sign-off command `signoff`, which the project uses and does not ship. Only a run whose last line reads `SIGNOFF PASS` is signed off.

Two commands work on a fresh machine:

```
make          # draws the cells, writes their LEF, Liberty and Verilog, and runs signoff run
make test     # runs the unit tests, then the same as make
```

Both create a Python environment in `build/venv` with the packages in `pyproject.toml`. Built files go under `build/` and are never committed.

## Cells

| Cell | Function | Width | Pins besides VDD, VSS and bias |
| --- | --- | --- | --- |
| CML_BUF_X1 | buffer, Y = A, I_SS = 25 uA | 22 sites (10.56 um) | A_P A_N Y_P Y_N |
| CML_TAPFILL | rails, taps, wells and implants | 1 site (0.48 um) | none |

The other nine cells of the library are not drawn yet. `signoff/pending` lists them with every other open item.

A logic 1 on A means A_P above A_N. Inputs and outputs are n-type pins that swing down from VDD.

| Level | Value |
| --- | --- |
| Logic 0 at most | VDD - 0.30 V |
| Logic 1 at least | VDD - 0.05 V |

The bias nets VBN, VBP and VBPT run on Metal3 tracks through every logic cell, so abutted cells share them. Each net has two pieces that the cell joins with a Metal2 strap, and the router may land on either piece.

## Template

| Item | Value |
| --- | --- |
| Site | CMLSite, 0.48 by 7.56 um, two kit rows |
| Rails | Metal1, 0.44 um wide, VSS at y = 0 and 7.56 um, VDD at 3.78 um |
| Bias tracks | Metal3, 0.20 um wide, VBN at 0.84 and 6.72 um, VBPT at 2.52 and 5.04 um, VBP at 2.94 and 4.62 um |
| Signal pins | Metal1, centred on the 0.48 um Metal2 track grid |

`elementcml/template.py` holds these numbers, and `elementcml/tech.py` holds the kit's layers and the rules that the generators use.

## Flow

| Target | What it does |
| --- | --- |
| `make gds` | draws build/gds/CELL.gds from the project's PCells |
| `make lef` | writes build/lef and compares it with the committed lef/ |
| `make lef-update` | writes the LEF views into lef/ after a layout change |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract` |
| `make lib` | characterises the extracted cells at tt and ss and writes build/lib/elementcml_tt.lib and _ss.lib |
| `make verilog` | writes build/verilog/CELL.v, with specify delays read from the tt Liberty |
| `make views-update` | copies the built Liberty and Verilog into lib/ and verilog/ after a change |
| `make signoff` | `signoff run signoff/elementcml.toml` |
| `make block-sim` | runs block/cml_block_tb.v on block/cml_block.v in Icarus with the committed models and the kit's, in build/block-sim |
| `make release-data` | runs kept out of CI, today PRBS7 on CML_BUF_X1 and its FO4 delay beside sg13g2_buf_1 |

`make lib` runs ngspice on the netlists of `signoff extract` with the kit's models, one folder and one thread a run, on as many workers as the machine gives the process. It prints the number of runs and the time they took. Delays run from the zero crossing of the input pair to the zero crossing of the output pair, and slews from 20 % to 80 % of the differential swing. The transients bias each cell with ideal sources at the voltages that the bias fixture settles to at that corner. `signoff run` compares the committed lib/ and verilog/ with the ones just built.

Every bench biases its cells with `benches/fixture.sp`, an ideal stand-in for CML_BIAS (IREF, the VBN diode and a replica loop against a 16 kOhm rppd reference) on a supply node of its own, so that a measured cell supply carries the cells alone. The signoff bench `pattern` (`benches/pattern.sp`, written by `python -m elementcml.characterise.pattern deck`) drives a de Bruijn sequence of order 5 at 1 Gb/s through the extracted CML_BUF_X1 into four more, and its spec rows hold the spread of the crossing delay and the end-of-bit levels at tt and ss. The signoff bench `crossing` (`benches/crossing_check.sp`) simulates the extracted CML_BUF_X1 again at one grid point (20 ps and 6 fF), measuring with `meas` in a plain deck. Its post, `python -m elementcml.characterise.crossing_check post`, holds every delay and slew table of Y_P and Y_N at that point within 1 % of it. These commands write short reports under doc/reports/.

| Command | Report |
| --- | --- |
| `python -m elementcml.characterise.schematic` | schematic levels at the weakest legal inputs, the swing beside eq. 1, and the load's resistance at the low level |
| `python -m elementcml.characterise.threshold_case` | delay to the pair's crossing against delay to 50 % of the stated swing |
| `python -m elementcml.characterise.pattern_hand_check` | crossing advance after a single bit with ideal 16 kOhm loads, against -tau ln(1 - e^(-UI/tau)) |
| `make release-data` | PRBS7 at 1 and 2 Gb/s on the extracted CML_BUF_X1 at tt and ss, with eye data kept in build/release-data |
| `python -m elementcml.characterise.fo4_kit` | FO4 rise, fall and mean delay of CML_BUF_X1 and the kit's sg13g2_buf_1 on the same bench at tt and ss, beside the kit's Liberty and a 0.69 R C hand check (run `signoff extract signoff/elementcml.toml sg13g2_buf_1` first) |

The report "Where signoff times a differential cell" (doc/reports/signoff_thresholds.rst) was written from one run of `signoff run --only logic,liberty,arcs` and the decks it left. It explains why the delay and slew items of `arcs` stay open in `tool:` rows, and which bench stands in.

doc/cells.rst gives each cell's design (devices, floor plan and the reasons for them). doc/design_review.rst traces each finding of the plan's design review to the test or run that covers it.

## Sign-off

`signoff/elementcml.toml` lists the cells, views and planted faults, and includes `signoff/elementcml.limits.toml`, the locked specification, which is never edited. The lock also holds `signoff/primitives.limits.toml`, the corners and rows of the primitives' grid proof, which `signoff/primitives.toml` will include once that proof is built. `signoff/pending` lists every figure that is not met yet and every cell, view, study item and fault that is not built yet. Releases 0.1 to 0.3 are milestones, and a release is cut only when the list is empty and `signoff run --release` passes.

The planted fault in `tests/faults/` is a deliberate test bug that signoff applies to a copy of the project.

## Packages

The plan names klayout-pex for the study. It needs Python 3.12, and the study is not built yet, so the project does not install it.
