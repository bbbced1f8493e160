.. written by python -m elementcml.characterise.fo4_kit

FO4 delay of CML_BUF_X1 beside sg13g2_buf_1
===========================================

This report is written by ``python -m elementcml.characterise.fo4_kit`` from four ngspice runs in
``build/fo4_kit`` (each cell at each corner). Run it again after you change either cell, the fixture
or the bench.

Testbench
---------

Both cells sit on the same bench. An ideal source with 30 ps edges drives a copy of the cell (the
driver), which drives the cell under test and 3 side loads, so its output edge is that of a stage in
an FO4 chain. The cell under test drives 4 copies of itself, whose outputs are open. The bench joins
the cells with ideal wires. A rises at 1 ns and falls at 3 ns, and ngspice takes steps of at most 1
ps.

CML_BUF_X1 is driven at the weakest legal input levels and biased by ``benches/fixture.sp`` on a
supply of its own. Its delay is taken from the zero crossing of its input pair to the zero crossing
of its output pair. sg13g2_buf_1 is driven rail to rail, and its delay is taken at 50 % of VDD.

Both cells are the flat netlists that Magic extracts from their layouts, with wiring capacitance.
The netlists are ``build/extracted/CML_BUF_X1.spice`` (written by ``signoff extract
signoff/elementcml.toml``) and ``build/extracted/sg13g2_buf_1.spice`` (written by ``signoff extract
signoff/elementcml.toml sg13g2_buf_1`` from the kit's own layout in sg13g2_stdcell.gds).

A rise is an edge on which A (A_P for CML_BUF_X1) rises. Both cells are buffers, so the output rises
with it. The input transition is the 20 to 80 % time of the cell under test's input, that is the
driver's output, between the levels it settles at before and after the edge.

The kit's models are included by corner (mos, res and temperature). Magic's wiring capacitance is
one value for every corner, so the wcs capacitance of the ss corner in
``signoff/elementcml.limits.toml`` is not applied to it.

======  ===============  =======  ===============  ==================================
Corner  Models           VDD (V)  Temperature (C)  Kit Liberty
======  ===============  =======  ===============  ==================================
tt      mos_tt, res_typ  1.20     25               sg13g2_stdcell_typ_1p20V_25C.lib
ss      mos_ss, res_wcs  1.08     125              sg13g2_stdcell_slow_1p08V_125C.lib
======  ===============  =======  ===============  ==================================

Results
-------

============  ======  =========  =========  =========  ===============  ===============
Cell          Corner  Rise (ps)  Fall (ps)  Mean (ps)  Input rise (ps)  Input fall (ps)
============  ======  =========  =========  =========  ===============  ===============
CML_BUF_X1    tt      150.9      150.9      150.9      294.2            294.2
CML_BUF_X1    ss      165.7      165.7      165.7      312.7            312.8
sg13g2_buf_1  tt      87.1       80.5       83.8       50.8             36.0
sg13g2_buf_1  ss      139.3      129.9      134.6      71.3             56.5
============  ======  =========  =========  =========  ===============  ===============

CML_BUF_X1 takes 1.80 times the delay of sg13g2_buf_1 at tt and 1.23 times at ss. From tt to ss its
delay grows by 10 % and that of sg13g2_buf_1 by 61 %, because the bias holds the tail current and
the load's drop of CML_BUF_X1 at every corner. The two delays are each cell's own measure of a stage
and are not taken at the same threshold. CML_BUF_X1 is timed where its differential output crosses
zero, and sg13g2_buf_1 at the middle of a full-swing edge.

The PRBS7 release data (``doc/reports/pattern_prbs7.rst``) time CML_BUF_X1 into the same FO4 from
ideal 30 ps edges at the weakest legal levels (500 mV differential step), and give a shorter delay
than this bench. Here the input of the cell under test is the driver's output, a larger step (732 mV
at tt) with a 20 to 80 % time of 294.2 ps. An RC output node crosses 0.69 R C after a step but lags
the middle of a slow ramp by up to R C, so the slower edge adds to the delay.

Kit Liberty
-----------

The kit's Liberty gives sg13g2_buf_1's cell_rise and cell_fall (X from A) at 50 % thresholds, with
the input transition taken between 20 and 80 % of VDD. Each table is read at the input transition
measured on the bench and at 4 times the Liberty capacitance of pin A, by bilinear interpolation
between the index_1 and index_2 entries on either side of that point (counted from 1).

======  =========  =======  ===============  =======  ===============  ==========  =========  ============  ==========
Corner  Table      index_1  Slew range (ps)  index_2  Load range (fF)  Input (ps)  Load (fF)  Liberty (ps)  Bench (ps)
======  =========  =======  ===============  =======  ===============  ==========  =========  ============  ==========
tt      cell_rise  1, 2     18.6 to 96.6     1, 2     1 to 23.4        50.8        9.05       87.1          87.1
tt      cell_fall  1, 2     18.6 to 96.6     1, 2     1 to 23.4        36.0        9.05       80.0          80.5
ss      cell_rise  1, 2     18.6 to 96.6     1, 2     1 to 23.4        71.3        8.46       136.2         139.3
ss      cell_fall  1, 2     18.6 to 96.6     1, 2     1 to 23.4        56.5        8.46       127.3         129.9
======  =========  =======  ===============  =======  ===============  ==========  =========  ============  ==========

Hand check
----------

An output of CML_BUF_X1 is a load resistance R against the capacitance C on its node, so its
crossing comes about 0.69 R C after the pair switches. R is the 16 kOhm that the replica of the bias
holds the load to. C is read from the extracted netlist at Y_P, plus 4 times A_N (the input that
Y_P's pair device takes). Coupling between the two nets of a pair counts twice. The gate is the full
Cox W L of the pair device (Cox = 15.4 fF/um2 from the kit's toxo), and the junctions are taken at
zero bias from ad, as, pd and ps with the kit's cjorbot and cjorsti.

================  ======
Part of C at Y_P  C (fF)
================  ======
output wiring     1.40
output junctions  0.55
4 x input wiring  1.98
4 x input gates   8.01
total C           11.95
================  ======

=====================  =====
Quantity               Value
=====================  =====
R (design load, kOhm)  16
0.69 R C (ps)          132.5
bench mean at tt (ps)  150.9
bench over hand        1.14
=====================  =====

The estimate leaves out the overlap capacitance and the rhigh body, which would raise it, and the
pair's gate charges less than its full Cox W L because the tail node follows the inputs, which would
lower it. The load is also not a plain resistor. Its incremental resistance is about 1.5 times its
large-signal value at the low level (``doc/reports/CML_BUF_X1_schematic.rst``), and the bench's
input is a slow edge and not the step that 0.69 R C assumes. Both make the bench slower than the
estimate. The check is there to catch an error of a factor of 2, not to predict the delay.
