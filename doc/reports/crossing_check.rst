CML_BUF_X1 crossing check
=========================

Signoff times each pin on its own, so it cannot time a delay between the zero crossings of two
differential pairs. The signoff bench ``crossing`` stands in for it. It simulates the extracted
CML_BUF_X1 a second time at one point of the Liberty tables and compares the tables with it. The
deck ``benches/crossing_check.sp`` measures with ngspice's own ``meas``, so it shares no code with
the characteriser. After each run, ``python -m elementcml.characterise.crossing_check post`` reads
the figures that ngspice printed in ``run.log`` and the four tables of ``lib/elementcml_CORNER.lib``
for each output, and prints the signed error of the Liberty against the simulation.

Testbench
---------

The deck biases the cell with ``benches/fixture.sp`` on a supply of its own, as every bench does.
A_P and A_N move in opposite directions at the same time on a straight ramp between the stated
levels. The grid point is row 0 and column 1 of the 3 by 3 tables (index_1 "0.02, 0.1, 0.4" ns,
index_2 "0.001, 0.006, 0.024" pF).

=========================  ==========================================================
Item                       Value
=========================  ==========================================================
Input levels               VDD - 0.30 V (0) and VDD - 0.05 V (1)
Input slew (20-80 %)       0.02 ns, so the full ramp is 33.3 ps
Load                       6 fF from Y_P and from Y_N to ground
Rising input edge          starts at 1 ns
Falling input edge         starts at 6 ns
Run                        11 ns, 1 ps largest time step
=========================  ==========================================================

The delay runs from the zero crossing of v(A_P) - v(A_N) to the zero crossing of v(Y_P) - v(Y_N).
The slew runs between 20 % and 80 % of the differential output swing of that edge. The swing is
taken between the settled levels before and after the edge (at 1 ns and 6 ns for the rising edge,
at 6 ns and 11 ns for the falling edge). A rising edge is Y_P rising, so it is compared with
cell_rise and rise_transition of Y_P and with cell_fall and fall_transition of Y_N.

The post fails, and prints no figure, when the log or the Liberty cannot be read in full. It also
fails when the Liberty is of another corner, when its thresholds are not those of the deck, when
the grid point is not in a table's index, and when the driven slew or the settled levels are off.
The driven slew must lie within 0.5 % of 20 ps. The ramp ends on breakpoints of the PWL sources,
so ngspice measures it as exactly 20.000 ps at both corners.

Choice of the grid point
------------------------

The point lies off the tables' diagonal, so a table with its rows and columns exchanged gives
another value there. In the committed Liberty the exchanged entry (row 1, column 0) of Y_P's
cell_rise is 61.6 ps against 109.0 ps. The point also has a fast input edge, where rise and fall of
the cell differ by more than the bound. The table gives the Liberty's values at the point and the
errors of cell_rise and cell_fall (or rise_transition and fall_transition) if the two were
swapped.

======  ====================  ===================  ==================  =================
Corner  Delay rise/fall (ps)  Slew rise/fall (ps)  Swapped delays (%)  Swapped slews (%)
======  ====================  ===================  ==================  =================
tt      108.968 / 106.316     220.326 / 213.143    -2.43 / +2.49       -3.26 / +3.37
ss      119.934 / 117.596     240.201 / 232.913    -1.95 / +1.99       -3.03 / +3.13
======  ====================  ===================  ==================  =================

A Liberty with rise and fall swapped, or with its tables transposed, therefore fails the rows.
``tests/test_crossing_check.py`` shows this on the committed ``lib/elementcml_tt.lib`` and
``lib/elementcml_ss.lib``. Swapped delays fail the four delay rows, swapped transitions fail the
four slew rows, and transposed tables fail all eight rows by 43 % to 47 %. At the middle of the
tables (0.1 ns, 6 fF) a transposed table gives the same value, and the rise and fall delays differ
by only about 1.2 %, so neither fault would be caught there.

Results
-------

The figures come from ``signoff sim signoff/elementcml.toml crossing``, run at both corners in a
copy of the project with the Liberty files of the current characterisation. Errors are the
Liberty less ngspice over ngspice.

======  ======  ===============  ============  ============  =========
Corner  Pin     Table            ngspice (ps)  Liberty (ps)  Error (%)
======  ======  ===============  ============  ============  =========
tt      Y_P     cell_rise        108.955       108.968       +0.012
tt      Y_P     cell_fall        106.306       106.316       +0.009
tt      Y_P     rise_transition  220.314       220.326       +0.005
tt      Y_P     fall_transition  213.144       213.143       -0.001
tt      Y_N     cell_rise        106.306       106.316       +0.009
tt      Y_N     cell_fall        108.955       108.968       +0.012
tt      Y_N     rise_transition  213.144       213.143       -0.001
tt      Y_N     fall_transition  220.314       220.326       +0.005
ss      Y_P     cell_rise        119.924       119.934       +0.008
ss      Y_P     cell_fall        117.591       117.596       +0.004
ss      Y_P     rise_transition  240.182       240.201       +0.008
ss      Y_P     fall_transition  232.911       232.913       +0.001
ss      Y_N     cell_rise        117.591       117.596       +0.004
ss      Y_N     cell_fall        119.924       119.934       +0.008
ss      Y_N     rise_transition  232.911       232.913       +0.001
ss      Y_N     fall_transition  240.182       240.201       +0.008
======  ======  ===============  ============  ============  =========

Every error is within the rows' limits of -1 % to +1 %, and ``signoff sim`` reports the eight
crossing rows as met at both corners.

The deck also prints the swing of each edge and how far the settled level still moved in the last
2 ns before the next edge. The drift is below a microvolt, so the slew thresholds rest on settled
levels.

======  ===============  ===================  ================  ================
Corner  Rise swing (mV)  Fall swing (mV)      Rise drift (uV)   Fall drift (uV)
======  ===============  ===================  ================  ================
tt      730.66           730.66               +0.9              -0.1
ss      749.35           749.35               +0.7              -0.5
======  ===============  ===================  ================  ================

To see that the time step does not set the figures, the deck that signoff ran was run again by
hand with ngspice at a largest step of 0.2 ps. No figure moved by more than 0.005 ps.

======  =================  =================  ================  ================
Corner  Rise delay (ps)    Fall delay (ps)    Rise slew (ps)    Fall slew (ps)
======  =================  =================  ================  ================
tt      108.954            106.302            220.315           213.143
ss      119.922            117.587            240.184           232.909
======  =================  =================  ================  ================

Leakage
-------

The cell draws its tail current I_SS from VDD whatever its input, so its leakage is I_SS times VDD.
The hand figure takes the supply current of the schematic report ``CML_BUF_X1_schematic.rst``
(equal to its tail current) at the corner's VDD. The deck's supply current at A = 1 (5 ns) and A = 0
(10 ns) is given beside it.

======  ===========  =======  ==========  ==================  ==================  ============
Corner  Supply (uA)  VDD (V)  Hand (nW)   Bench A=1/A=0 (nW)  cell_leakage_power  Liberty/hand
======  ===========  =======  ==========  ==================  ==================  ============
tt      24.65        1.20     29580       29576.8 / 29577.1   29556.5 nW          0.9992
ss      23.55        1.08     25434       25434.2 / 25434.3   25413.2 nW          0.9992
======  ===========  =======  ==========  ==================  ==================  ============

cell_leakage_power is the mean of the Liberty's two states. Its state A_P&!A_N (29536.1 nW at tt,
25392.1 nW at ss) lies about 41 nW (0.14 %) below the bench and the other state. The characteriser
takes each state as the least static power over its nine runs. In its three runs with 24 fF loads
the supply power falls by 24 to 43 nW after the first edge and stays low until the end of the run,
in both states, and those runs set the A_P&!A_N figure. The deck run by hand at 0.4 ns and 24 fF
shows the same drop (29535.9 nW at 5 ns and 29535.6 nW at 10 ns at tt), so it comes from the
simulation and not from the characteriser's reading. Its cause was not found.

What was run
------------

=====================================================================  ===========================================
Command                                                                Result
=====================================================================  ===========================================
``signoff sim signoff/elementcml.toml crossing``                       the figures above, eight rows met at tt and ss
``ngspice -b run.sp`` at a 0.2 ps largest step                         the time step table
``ngspice -b run.sp`` at 0.4 ns and 24 fF, tt                          the static power after a 24 fF edge
``build/venv/bin/python -m pytest -q tests/test_crossing_check.py``    74 passed
=====================================================================  ===========================================

The whole ``signoff run`` and ``make`` were not run for this report. The check covers one grid
point. A table with its columns in reverse order keeps the middle load there and is not caught. A
table with its rows in reverse order is caught. The smallest error of a swapped edge is that of
the delay at ss, 1.95 % against the bound of 1 %. The second simulation uses the same extracted
netlist, bias fixture and straight input ramp as the characteriser, so it checks how the tables
were measured and written, and not those choices.
