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
cell_rise is 56.0 ps against 102.5 ps at tt, and 62.2 ps against 112.8 ps at ss. At the middle of
the tables (0.1 ns, 6 fF) a transposed table gives the same value, so it would not be caught there.

Y_P's half of CML_BUF_X1 is the mirror image of Y_N's, and its rise and fall agree. Over every
entry of the committed tables, cell_rise and cell_fall of Y_P differ by at most 0.007 %, and
rise_transition and fall_transition by at most 0.008 %. The table gives the Liberty's values at the
point and the errors that the rows would print in the run below if cell_rise and cell_fall (or
rise_transition and fall_transition) were swapped.

======  ====================  ===================  ==================  =================
Corner  Delay rise/fall (ps)  Slew rise/fall (ps)  Swapped delays (%)  Swapped slews (%)
======  ====================  ===================  ==================  =================
tt      102.480 / 102.482     205.777 / 205.775    +0.010 / +0.008     +0.003 / +0.003
ss      112.788 / 112.789     223.181 / 223.179    +0.009 / +0.005     +0.006 / +0.003
======  ====================  ===================  ==================  =================

A Liberty with its tables transposed therefore fails the rows, and one with rise and fall swapped
passes them. ``tests/test_crossing_check.py`` shows both on the committed ``lib/elementcml_tt.lib``
and ``lib/elementcml_ss.lib``. Transposed tables fail all eight rows by 44.8 % to 47.4 %. The four
cases with swapped delays or swapped transitions expect the four rows of their kind to fail, and
they do not, so they are marked as expected failures and stay in as a known miss. A swapped edge is
caught only in a cell whose rise and fall differ by more than the bound, and on this cell no grid
point would catch it.

Results
-------

The figures come from ``signoff sim signoff/elementcml.toml crossing`` with ``--corner tt`` and
``--corner ss``, run on commit e6a7f0e, whose trims are 0.80 / 0.30 um, with the Liberty files of
the characterisation of commit f5ec3db, which e6a7f0e holds unchanged. Errors are the Liberty less ngspice over
ngspice.

======  ======  ===============  ============  ============  =========
Corner  Pin     Table            ngspice (ps)  Liberty (ps)  Error (%)
======  ======  ===============  ============  ============  =========
tt      Y_P     cell_rise        102.472       102.480       +0.008
tt      Y_P     cell_fall        102.472       102.482       +0.010
tt      Y_P     rise_transition  205.770       205.777       +0.003
tt      Y_P     fall_transition  205.771       205.775       +0.002
tt      Y_N     cell_rise        102.472       102.482       +0.010
tt      Y_N     cell_fall        102.472       102.480       +0.008
tt      Y_N     rise_transition  205.771       205.775       +0.002
tt      Y_N     fall_transition  205.770       205.777       +0.003
ss      Y_P     cell_rise        112.779       112.788       +0.008
ss      Y_P     cell_fall        112.782       112.789       +0.006
ss      Y_P     rise_transition  223.165       223.181       +0.007
ss      Y_P     fall_transition  223.174       223.179       +0.002
ss      Y_N     cell_rise        112.782       112.789       +0.006
ss      Y_N     cell_fall        112.779       112.788       +0.008
ss      Y_N     rise_transition  223.174       223.179       +0.002
ss      Y_N     fall_transition  223.165       223.181       +0.007
======  ======  ===============  ============  ============  =========

Every error is within the rows' limits of -1 % to +1 %, and ``signoff sim`` reports the eight
crossing rows as met at both corners.

The deck also prints the swing of each edge and how far the settled level still moved in the last
2 ns before the next edge. The drift is below a microvolt, so the slew thresholds rest on settled
levels.

======  ===============  ===================  ================  ================
Corner  Rise swing (mV)  Fall swing (mV)      Rise drift (uV)   Fall drift (uV)
======  ===============  ===================  ================  ================
tt      731.95           731.95               +0.5              -0.1
ss      752.30           752.30               +0.5              -0.3
======  ===============  ===================  ================  ================

To see that the time step does not set the figures, the deck that signoff ran was run again by
hand with ngspice at a largest step of 0.2 ps, in one thread. It gave the same figures beside the
kit's ``.spiceinit`` and beside the one that signoff writes. No figure moved by more than 0.006 ps.

======  =================  =================  ================  ================
Corner  Rise delay (ps)    Fall delay (ps)    Rise slew (ps)    Fall slew (ps)
======  =================  =================  ================  ================
tt      102.467            102.469            205.771           205.771
ss      112.776            112.778            223.170           223.173
======  =================  =================  ================  ================

Leakage
-------

The cell draws its tail current I_SS from VDD whatever its input, so its leakage is I_SS times VDD.
The hand figure takes the supply current of the report "CML_BUF_X1 schematic levels" (section
"Bias", equal to its tail current) at the corner's VDD. The deck's supply current at A = 1 (5 ns)
and A = 0 (10 ns) is given beside it.

======  ===========  =======  ==========  ==================  ==================  ============
Corner  Supply (uA)  VDD (V)  Hand (nW)   Bench A=1/A=0 (nW)  cell_leakage_power  Liberty/hand
======  ===========  =======  ==========  ==================  ==================  ============
tt      24.65        1.20     29580       29577.3 / 29577.5   29577.3 nW          0.9999
ss      23.55        1.08     25434       25435.1 / 25435.2   25435.0 nW          1.0000
======  ===========  =======  ==========  ==================  ==================  ============

cell_leakage_power is the mean of the Liberty's two states, and both states carry the same value.
The characteriser reads them from an operating point of the extracted cell on the same bias
fixture at the weakest legal levels. They agree with the bench within 0.3 nW. The schematic report
gives the supply current to 0.01 uA, which is 12 nW at tt, so the hand figure holds the Liberty to
about 0.04 % and no closer.

What was run
------------

=====================================================================  ===========================================
Command                                                                Result
=====================================================================  ===========================================
``make gds``                                                           the layout that ``signoff sim`` extracts
``signoff sim signoff/elementcml.toml crossing --corner tt -j 1``      the figures above, eight rows met at tt
``signoff sim signoff/elementcml.toml crossing --corner ss -j 1``      the figures above, eight rows met at ss
``ngspice -b run.sp`` at a 0.2 ps largest step, tt and ss              the time step table
``build/venv/bin/python -m pytest -q tests/test_crossing_check.py``    70 passed, 4 xfailed
=====================================================================  ===========================================

The whole ``signoff run`` and ``make block`` were not run for this report. The Liberty files are
those that ``make views-update`` wrote for this drawing (commit f5ec3db). The check covers one grid point. A
table with its columns in reverse order keeps the middle load there and is not caught. A table with
its rows in reverse order is caught. A Liberty with rise and fall swapped is not caught on this
cell. The second simulation uses the same extracted netlist, bias fixture and straight input ramp
as the characteriser, so it checks how the tables were measured and written, and not those
choices.
