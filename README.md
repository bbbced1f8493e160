# elementcml

elementcml is a library of MOS current-mode logic (MCML) cells for IHP SG13G2. The cells draw a constant supply current, so they can sit beside an analog front end on a 1.2 V block. Every signal is a differential pair, and every cell is a double-height row cell that abuts the kit's sg13g2_stdcell rows.

## Set-up

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` (with its ihp-sg13g2 platform), Icarus Verilog, Python 3.11 and `$PYTHON_EXE` (a Python with the klayout module, for the kit's own scripts). You also need the sign-off command `signoff`, which the project uses and does not ship. Only a run whose last line reads `SIGNOFF PASS` is signed off.

Two commands work on a fresh machine:

```
make          # draws the cells, writes their LEF, Liberty and Verilog, places, routes and times block/, and runs signoff run
make test     # runs the unit tests, then the same as make
```

Both create a Python environment in `build/venv` with the packages in `pyproject.toml`. Built files go under `build/` and are never committed.

## Cells

| Cell | Function | Width | Pins besides VDD, VSS and bias |
| --- | --- | --- | --- |
| CML_BUF_X1 | buffer, Y = A, I_SS = 25 uA | 24 sites (11.52 um) | A_P A_N Y_P Y_N |
| CML_TAPFILL | rails, taps, wells and implants | 1 site (0.48 um) | none |
| CML_BIAS | makes VBN, VBP and VBPT from IREF = 25 uA | 140 sites (67.20 um) | IREF |

The other eight cells of the library are not drawn yet. `signoff/pending` lists them with every other open item.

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
| `make block` | places and routes block/ with OpenROAD-flow-scripts into build/block/6_final.odb and .gds, writes the placement report build/block/placement.rpt, and runs the block's testbench in Icarus on the routed netlist |
| `make signoff` | `signoff run signoff/elementcml.toml` |
| `make block-sim` | runs block/cml_block_tb.v on block/cml_block.v in Icarus with the committed models and the kit's, in build/block-sim |
| `make release-data` | runs kept out of CI, today PRBS7 on CML_BUF_X1 and its FO4 delay beside sg13g2_buf_1 |

`make lib` runs ngspice on the netlists of `signoff extract` with the kit's models, one folder and one thread a run, on as many workers as the machine gives the process. It prints the number of runs and the time they took. Delays run from the zero crossing of the input pair to the zero crossing of the output pair, and slews from 20 % to 80 % of the differential swing. The transients bias each cell with ideal sources at the voltages that the bias fixture settles to at that corner. `signoff run` compares the committed lib/ and verilog/ with the ones just built.

The benches `swing`, `bias` and `replica` run the extracted CML_BIAS (see "Biasing the cells"). Every other bench biases its cells with `benches/fixture.sp`, an ideal stand-in for CML_BIAS (IREF, the VBN diode and a replica loop against a 16 kOhm rppd reference) on a supply node of its own, so that a measured cell supply carries the cells alone. The signoff bench `pattern` (`benches/pattern.sp`, written by `python -m elementcml.characterise.pattern deck`) drives a de Bruijn sequence of order 5 at 1 Gb/s through the extracted CML_BUF_X1 into four more, and its spec rows hold the spread of the crossing delay and the end-of-bit levels at tt and ss. The signoff bench `crossing` (`benches/crossing_check.sp`) simulates the extracted CML_BUF_X1 again at one grid point (20 ps and 6 fF), measuring with `meas` in a plain deck. Its post, `python -m elementcml.characterise.crossing_check post`, holds every delay and slew table of Y_P and Y_N at that point within 1 % of it. These commands write short reports under doc/reports/.

| Command | Report |
| --- | --- |
| `python -m elementcml.characterise.schematic` | schematic levels at the weakest legal inputs, the swing beside eq. 1, and the load's resistance at the low level |
| `python -m elementcml.characterise.threshold_case` | delay to the pair's crossing against delay to 50 % of the stated swing |
| `python -m elementcml.characterise.bias_corners` | operating point of the CML_BIAS schematic at tt, ss, ss at 25 C and -40 C, and res_bcs at 125 C: VBP, the replica's error and the OTA's output margins |
| `python -m elementcml.characterise.pattern_hand_check` | crossing advance after a single bit with ideal 16 kOhm loads, against -tau ln(1 - e^(-UI/tau)) |
| `make release-data` | PRBS7 at 1 and 2 Gb/s on the extracted CML_BUF_X1 at tt and ss, with eye data kept in build/release-data |
| `python -m elementcml.characterise.fo4_kit` | FO4 rise, fall and mean delay of CML_BUF_X1 and the kit's sg13g2_buf_1 on the same bench at tt and ss, beside the kit's Liberty and a 0.69 R C hand check (run `signoff extract signoff/elementcml.toml sg13g2_buf_1` first) |
| `make block-timing` | (part of `make`) OpenSTA at tt on the routed cml_block beside the sum of the chain's CML_BUF_X1 Liberty delays at the routed loads, and the Liberty thresholds that OpenSTA reads (run `make block` first) |

The report "Where signoff times a differential cell" (doc/reports/signoff_thresholds.rst) was written from one run of `signoff run --only logic,liberty,arcs` and the decks it left. It explains why the delay and slew items of `arcs` stay open in `tool:` rows, and which bench stands in.

doc/cells.rst gives each cell's design (devices, floor plan and the reasons for them), and doc/primitives.rst the PCells, their parameters and their grid. doc/design_review.rst traces each finding of the plan's design review to the test or run that covers it.

## Placing the cells in a block

The CML cells sit in CMLSite rows that lie over pairs of the kit's CoreSite rows, so the kit's cells and the CML cells share rails and can sit in the same rows. block/ holds the library's own block, cml_block: ten CML_BUF_X1 in a chain, a branch of four more from the fourth stage, and a CMOS path of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_1. Its netlist `block/cml_block.v` is written by hand, and OpenROAD-flow-scripts places and routes it from `block/config.mk` with `make block`. The same netlist runs in Icarus with `make block-sim`. Signoff's `routed` check runs the kit's DRC and an LVS on the routed GDS. Use the block's files as the example for your own.

These are the steps that a block with CML cells needs.

1. Set `ADDITIONAL_SITES = CMLSite` and add `lef/elementcml_site.lef`, the cells' LEF, `lib/elementcml_tt.lib` and the cells' GDS to the flow's additional views. `initialize_floorplan -site CoreSite -additional_sites CMLSite` then adds a CMLSite row on every VSS line, alternating R0 and MX, and detailed placement legalises the CML cells and the kit's cells together.
2. Put the core's lower left corner on a multiple of 0.48 um in x and of 0.42 um in y, and make the core's height a multiple of 7.56 um (an even number of kit rows). The signal pins then lie on the Metal2 tracks and the bias tracks on Metal3 tracks.
3. Bring your own track file (`block/tracks.tcl`), with every layer on the tech LEF's pitch. The platform's file has Metal3 on a 0.48 um pitch, which does not divide the 3.78 um row.
4. Keep the CMLSite rows out of pdngen's follow-pin rails. pdngen takes every row as single height, with VSS at the bottom of an R0 row, and would draw VDD on the VSS rail at the top of a CMLSite row. `block/pdn.tcl` removes the CMLSite rows before the grid is drawn, and `block/pdn_rows.tcl` (the flow's `POST_PDN_TCL`) puts them back.
5. Keep the flow's repair steps off the CML nets. The flow would buffer or resize nets that it times with the CML Liberty. `block/dont_touch.tcl` marks every cell and net dont_touch, after it has made the global connections to VDD and VSS, because `global_connect` skips a dont_touch cell.
6. Fill after routing. OpenROAD's `filler_placement` fills single-height rows only, so `block/cml_fill.tcl` (the flow's `PRE_FILLCELL_TCL`) places CML_TAPFILL in every free CMLSite site. The kit's sg13g2_fill_1 and sg13g2_fill_2 then fill the gaps beside kit cells. Leave the kit's decap cells out of the fill.

In cml_block the bias nets VBN, VBP and VBPT are still block pins, and CML_BIAS is not placed in it yet. The router connects the bias pin of every CML cell, and the Metal3 tracks of abutted cells also join in metal. The router does not rely on the abutment, because each bias pin is only 1.44 um of its track and the pins of abutted cells do not touch.

| cml_block | Value |
| --- | --- |
| Die | 72.96 by 52.92 um |
| Core | 57.60 by 37.80 um, five CMLSite rows over ten kit rows |
| Cells | 14 CML_BUF_X1 and 3 kit cells, 56.9 % of the core |
| Fill | 253 CML_TAPFILL, 1 sg13g2_fill_1 and 5 sg13g2_fill_2 |
| Power | Metal1 rails, a ring of Metal4 and Metal5 |
| Constraints | a virtual clock of 2 ns on the paths from the inputs to the outputs (`block/cml_block.sdc`) |

The figures come from the placement report of `make block` (build/block/placement.rpt). The report lists every CML cell with its orientation, the cells that abut side by side and those stacked on a shared VSS rail, the kit cells beside a row cell, and the routed length of each bias net. It fails when no CML cell sits on a shared VSS rail under one mirrored about x, the case of design review finding R1.

## Biasing the cells

CML_BIAS makes the three bias nets from a reference current IREF of 25 uA that your block supplies. IREF flows into the IREF pin, through the diode of the VBN mirror, to VSS, so the pin sits at about VBN and the current source needs about 0.6 V of compliance above VSS. The cell drives VBN, VBP and VBPT onto its Metal3 bias tracks, so the cells that abut it in a row take their bias in metal, and the router joins its bias pins to the other rows as it joins every CML cell's.

One CML_BIAS feeds from 1 to 32 X1 loads. An X1 load is one four-unit tail on VBN and two PMOS trims on VBP, as in CML_BUF_X1. For more loads, place a second CML_BIAS on the same bias nets, with its own IREF. Two cells on one set of nets share the load, and the bench `bias` starts them with 46 loads from either rail. Never give two CML_BIAS cells separate bias nets that abutment would join.

| Figure | tt | ss |
| --- | --- | --- |
| VBN | 0.512 V | 0.574 V |
| VBP | 0.522 V | 0.424 V |
| VBPT | 0.330 V | 0.190 V |
| Current besides IREF | 82.9 uA | 75.6 uA |
| Replica output less its reference | +2.1 mV | -0.1 mV |
| VBP settled within 5 mV after its release from either rail with VDD and IREF already on, worst of 1 and 32 loads | 165 ns | 248 ns |
| Phase margin of the replica loop, 1 and 32 loads | 73 and 82 deg | 79 and 85 deg |
| Swing of CML_BUF_X1 on it with full inputs (eq. 1) | 790 mV | 851 mV |
| Tail current of CML_BUF_X1 on it | 24.8 uA | 23.9 uA |

The figures are those of `signoff sim signoff/elementcml.toml` with the benches `replica`, `bias` and `swing` on the extracted cells (tt at 1.2 V and 25 C, ss at 1.08 V and 125 C). VBP moves with temperature, because rhigh's temperature coefficient changes the share of the current that the trims carry. At ss it is 0.312 V at -40 C, and at tt 0.638 V at 125 C.

The bench `bias` holds VBP at a rail while ngspice finds the DC point of every other node, and then releases it. No run of the project ramps VDD and IREF up from zero, and after such a power-up VBN must settle as well.

To bias your own simulation, instantiate CML_BIAS on a supply of its own, so that the supply you measure carries your cells alone, and feed it from an ideal 25 uA source. Use the schematic `cells/CML_BIAS.cdl` (rename its M instances to X for the kit's ngspice models), or the extracted netlist that `signoff extract signoff/elementcml.toml CML_BIAS` writes to build/extracted/CML_BIAS.spice.

```
Vbias_supply bias_vdd 0 1.2
Iref bias_vdd iref 25u
Xbias iref vbn vbp vbpt bias_vdd 0 CML_BIAS
Xbuf a_p a_n y_p y_n vbn vbp vbpt vdd 0 CML_BUF_X1
```

`benches/fixture.sp` holds `BIAS_FIXTURE`, an ideal stand-in with the same bias ports, whose loop settles the replica exactly. It is faster, but a level check on it cannot see an error of CML_BIAS.

## Sign-off

`signoff/elementcml.toml` lists the cells, views and planted faults, and includes `signoff/elementcml.limits.toml`, the locked specification, which is never edited. `signoff/primitives.toml` is a second configuration, of kind analog, for the grid proof of the PCells, and includes the locked `signoff/primitives.limits.toml`. `make` runs both. `signoff/pending` lists every figure that is not met yet and every cell, view, study item and fault that is not built yet. Releases 0.1 to 0.3 are milestones, and a release is cut only when the list is empty and `signoff run --release` passes.

The planted fault in `tests/faults/` is a deliberate test bug that signoff applies to a copy of the project.

### The grid proof of the primitives

`make grid` reads the parameter table `cells/primitives/grid.toml` and draws one grid cell for each PCell (GRID_MOS, GRID_RESISTOR and so on) into build/gds/primitives, with the points stacked in it. Every terminal of a point is a pin named POINT_TERMINAL, and the bulk ties of all points join the pins VSS and VDD. From the same table, and never from the layout, it writes each grid cell's CDL into build/primitives and the benches `tail`, `mirror` and `resistor`. The committed copies in `cells/primitives/` and `benches/primitives/` are compared with these by signoff's `rebuilt`, and `make grid-update` copies them over after a change of the table.

`signoff run signoff/primitives.toml` (`make signoff-grid`) judges the grid cells with the kit's DRC deck, Magic and Netgen, and runs the benches on the extracted grid cells at tt, ss and ff.

| Bench | Row | What it holds |
| --- | --- | --- |
| tail | tail_copy_low, tail_copy_high (locked) | the four-unit X1 tail copies 22.5 to 27.5 uA at V_DS of 0.3 and 0.6 V from 25 uA in a diode of four units |
| mirror | mirror_ratio (locked) | every mirror point holds its ratio within 2 % with both drains at the diode's voltage |
| resistor | resistance (the project's) | every resistor's extracted resistance lies within 2 % of the kit model at its drawn w and l |

Signoff does not judge these for a grid cell. LVS does not compare a resistor's body, so the `resistor` row stands in for its w and l. A grid cell has no LEF and is no row cell, so lef, abutment, original and routed do not apply. The antenna and density rules are not run, and no bench simulates mismatch. A mos point with its gates below is wired as the mirror image of one with its gates on top.

## Packages

The plan names klayout-pex for the study. It needs Python 3.12, and the study is not built yet, so the project does not install it.
