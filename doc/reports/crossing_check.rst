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
cell_rise is 51.1 ps against 96.6 ps at tt, and 57.0 ps against 106.4 ps at ss. At the middle of
the tables (0.1 ns, 6 fF) a transposed table gives the same value, so it would not be caught there.

Y_P's half of CML_BUF_X1 is the mirror image of Y_N's, and its rise and fall agree. Over every
entry of the committed tables, cell_rise and cell_fall of Y_P differ by at most 0.005 %, and
rise_transition and fall_transition by at most 0.006 %. The table gives the Liberty's values at the
point and the errors that the rows would print in the run below if cell_rise and cell_fall (or
rise_transition and fall_transition) were swapped.

======  ====================  ===================  ==================  =================
Corner  Delay rise/fall (ps)  Slew rise/fall (ps)  Swapped delays (%)  Swapped slews (%)
======  ====================  ===================  ==================  =================
tt      96.589 / 96.590       195.641 / 195.640    +0.014 / +0.009     +0.003 / +0.002
ss      106.374 / 106.375     212.921 / 212.920    +0.013 / +0.007     +0.005 / +0.002
======  ====================  ===================  ==================  =================

A Liberty with its tables transposed therefore fails the rows, and one with rise and fall swapped
passes them. ``tests/test_crossing_check.py`` shows both on the committed ``lib/elementcml_tt.lib``
and ``lib/elementcml_ss.lib``. Transposed tables fail all eight rows by 46.1 % to 47.7 %. The four
cases with swapped delays or swapped transitions expect the four rows of their kind to fail, and
they do not, so they are marked as expected failures and stay in as a known miss. A swapped edge is
caught only in a cell whose rise and fall differ by more than the bound, and on this cell no grid
point would catch it.

Results
-------

The figures come from ``signoff sim signoff/elementcml.toml crossing`` with ``--corner tt`` and
``--corner ss``, run on commit 7b2ee23, whose pair and tail join their gates in poly, with the
Liberty files of the characterisation in commit 43a6ab3. Errors are the Liberty less ngspice over
ngspice.

======  ======  ===============  ============  ============  =========
Corner  Pin     Table            ngspice (ps)  Liberty (ps)  Error (%)
======  ======  ===============  ============  ============  =========
tt      Y_P     cell_rise        96.576        96.589        +0.014
tt      Y_P     cell_fall        96.580        96.590        +0.010
tt      Y_P     rise_transition  195.633       195.641       +0.004
tt      Y_P     fall_transition  195.637       195.640       +0.002
tt      Y_N     cell_rise        96.580        96.590        +0.010
tt      Y_N     cell_fall        96.576        96.589        +0.014
tt      Y_N     rise_transition  195.637       195.640       +0.002
tt      Y_N     fall_transition  195.633       195.641       +0.004
ss      Y_P     cell_rise        106.362       106.374       +0.012
ss      Y_P     cell_fall        106.367       106.375       +0.008
ss      Y_P     rise_transition  212.909       212.921       +0.006
ss      Y_P     fall_transition  212.916       212.920       +0.002
ss      Y_N     cell_rise        106.367       106.375       +0.008
ss      Y_N     cell_fall        106.362       106.374       +0.012
ss      Y_N     rise_transition  212.916       212.920       +0.002
ss      Y_N     fall_transition  212.909       212.921       +0.006
======  ======  ===============  ============  ============  =========

Every error is within the rows' limits of -1 % to +1 %, and ``signoff sim`` reports the eight
crossing rows as met at both corners.

The deck also prints the swing of each edge and how far the settled level still moved in the last
2 ns before the next edge. The drift is below a microvolt, so the slew thresholds rest on settled
levels.

======  ===============  ===================  ================  ================
Corner  Rise swing (mV)  Fall swing (mV)      Rise drift (uV)   Fall drift (uV)
======  ===============  ===================  ================  ================
tt      730.66           730.66               +0.4              0.0
ss      749.42           749.42               +0.2              -0.1
======  ===============  ===================  ================  ================

To see that the time step does not set the figures, the deck that signoff ran was run again by
hand with ngspice at a largest step of 0.2 ps, in one thread. It gave the same figures beside the
kit's ``.spiceinit`` and beside the one that signoff writes. No figure moved by more than 0.005 ps.

======  =================  =================  ================  ================
Corner  Rise delay (ps)    Fall delay (ps)    Rise slew (ps)    Fall slew (ps)
======  =================  =================  ================  ================
tt      96.575             96.576             195.635           195.636
ss      106.361            106.362            212.912           212.914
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
tt      24.65        1.20     29580       29576.9 / 29577.1   29576.9 nW          0.9999
ss      23.55        1.08     25434       25434.2 / 25434.3   25434.2 nW          1.0000
======  ===========  =======  ==========  ==================  ==================  ============

cell_leakage_power is the mean of the Liberty's two states, and both states carry the same value.
The characteriser reads them from an operating point of the extracted cell on the same bias
fixture at the weakest legal levels. They agree with the bench within 0.2 nW. The schematic report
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
those that ``make views-update`` wrote for this drawing (commit 43a6ab3). The check covers one grid point. A
table with its columns in reverse order keeps the middle load there and is not caught. A table with
its rows in reverse order is caught. A Liberty with rise and fall swapped is not caught on this
cell. The second simulation uses the same extracted netlist, bias fixture and straight input ramp
as the characteriser, so it checks how the tables were measured and written, and not those
choices.
