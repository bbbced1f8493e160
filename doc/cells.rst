Cells
=====

Every cell is drawn by its module in ``elementcml/cells/`` from the project's PCells and the
double-height template, and its schematic is written by hand in ``cells/CELL.cdl``. A cell is a
whole number of CMLSite sites (0.48 um by 7.56 um) and sits in two rows of sg13g2_stdcell, so you
can abut it to the kit's cells and flip it about either axis.

CML_BUF_X1
----------

CML_BUF_X1 is the library's reference stage. The NMOS pair MN1 and MN2 steers the tail current of
MN3 into one of two loads, and Y_P follows A_P. Each load is an rhigh resistor (XR1, XR2) beside a
PMOS whose gate sits on VBP (MP1, MP2). At I_SS = 25 uA each load drops 400 mV, which is a
differential swing of 800 mV by eq. 1 of "A Novel Very Low Voltage Topology to implement MCML XOR
Gates" (section II.A).

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Model
     - W / L (um)
     - Fingers
   * - MN1, MN2
     - input pair
     - sg13_lv_nmos
     - 1.00 / 0.13
     - 2
   * - XR1, XR2
     - load resistors
     - rhigh
     - 0.50 / 8.00
     - 1
   * - MP1, MP2
     - load trim on VBP
     - sg13_lv_pmos
     - 0.40 / 0.30
     - 1
   * - MN3
     - tail on VBN
     - sg13_lv_nmos
     - 3.84 / 2.00
     - 4

The tail is long so that its current holds within about 5 % over the V_DS that the pair leaves
it, as the VBN diode of CML_BIAS will. Each of its four fingers is 0.96 um by 2 um, the library's
unit device, so the tail is four units of 6.25 uA on the shared VBN.

Loads
~~~~~

A PMOS alone on VBP has to drop 0.4 V at full current with an overdrive of about the same size, so
at the low level it sits near saturation and its incremental resistance is several times its
large-signal value. The falling output then settles slowly, and the first drawing of this cell
spread its crossing delay over a bit pattern by several times the spread of ideal resistor loads.
The load is therefore mostly resistor. Each rhigh resistor is about 26 kOhm at res_typ and 25 C
(the kit's model in an ngspice DC run), so it carries about 15 uA of the 25 uA, and the PMOS carries
the rest. The replica of CML_BIAS holds the same resistor and PMOS, and its loop sets VBP so that
the load drops I_SS times the 16 kOhm rppd reference at every corner. The swing still follows the
reference, and the PMOS trims away the rhigh spread, which is wider than rppd's.

rhigh is used instead of rppd because of its area. At 1360 instead of 260 ohm per square, a 26 kOhm
resistor is 8 um long at the least width of 0.5 um, where rppd would need about 50 um.

The report "CML_BUF_X1 schematic levels" (``python -m elementcml.characterise.schematic``) gives the
load's resistance at the low level, where it carries the full tail current. The incremental value
stays close to the resistor's own, because the PMOS adds little conductance near saturation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Large-signal (kOhm)
     - Incremental (kOhm)
     - Incremental over large-signal
   * - tt
     - 16.06
     - 23.52
     - 1.47
   * - ss
     - 17.99
     - 23.87
     - 1.33

The pair is narrow (two fingers of 0.5 um) because the four inputs of a fan-out of four and the
pair's own drains are most of the output capacitance. The weakest legal input (250 mV between A_P
and A_N) still steers the tail into one load, as the levels below show.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Use
   * - A_P, A_N
     - input
     - Metal1
     - n-type data input
   * - Y_P, Y_N
     - output
     - Metal1
     - n-type data output
   * - VBN, VBP, VBPT
     - input
     - Metal3
     - bias tracks (VBPT passes through unused)
   * - VDD, VSS
     - inout
     - Metal1
     - rails

Floor plan
~~~~~~~~~~

The cell is 22 sites wide (10.56 um, against a budget of 24 sites) and covers 79.83 um2, the
figure ``CML_BUF_X1.area_um2`` of ``signoff run signoff/elementcml.toml``. The kit's sg13g2_buf_1
covers 7.26 um2 (1.92 um by 3.78 um in its LEF).

The pair sits in the lower NMOS band, with its gates contacted above it. A_P is taken up from the
left device's gate and A_N from the right one's. The two pair devices share their middle source,
and every source column drops to one Metal2 bar just above the VSS rail.

The two resistors lie along the lower PMOS band, Y_N's below Y_P's, where the template's pSD band
is left out because an rhigh resistor's pSD must be exactly its nSD. Their output ends are on the
left and their VDD ends on the right, where one Metal1 strip joins both to the VDD rail. A Metal1
row over each resistor carries its output end to the pair's drain, and the pins Y_N (x = 2.88 um)
and Y_P (x = 1.92 um) are drawn on these rows. The PMOS trims sit in the upper PMOS band with their
sources on the VDD rail. Their drains reach the output rows through Metal2, and their gates reach
VBP through the VBP strap (left) and a stub onto the upper VBP track (right).

The tail fills the upper NMOS band. Its sources go up to the top VSS rail, its drains are joined
by a Metal2 bar, and a Metal2 column at the pair's middle source carries the tail node down to
the pair. The tail gates meet the VBN strap.

The three bias nets cross the cell on Metal3, and a Metal2 strap at a fixed x joins the two
pieces of each net inside the cell (VBN at x = 1.44 um, VBP at 2.40 um, VBPT at 8.64 um). Each bias
net is therefore one LEF pin, and a router may land on either piece. The pin shapes are 1.44 um of
each track centred on its strap, and the rest of the track is an obstruction in the LEF. The drawn
tracks still run to both sides, so abutted cells join their bias nets in metal. OpenROAD's detailed
router takes pins of one net that touch as joined, and its own connectivity check then fails, so
the pins of two abutted cells must not touch, and every cell's bias pins are routed. Pins that ran
across the whole cell also made OpenROAD's pin access take 120 s for this cell, against 5 s now.

Magic extracts each resistor body as a net of its own that floats, with about 1 fF to its
neighbours. The kit's rhigh model carries the body's own capacitance, so this only drops a small
coupling from the extracted netlist.

Results
~~~~~~~

Every bench biases the cell with ``benches/fixture.sp``, an ideal stand-in for CML_BIAS with the
same replica and rppd reference. The report "CML_BUF_X1 schematic levels" gives the schematic's
levels at the weakest legal inputs. The lowest 1 keeps 40.9 mV (tt) and 33.4 mV (ss) above
VDD - 0.05 V, and the highest 0 keeps 74.4 mV (tt) and 91.3 mV (ss) below VDD - 0.30 V. The tail
carries 24.65 uA at tt and 23.55 uA at ss, and the differential swing at tt is 797.2 mV, against
800 mV by eq. 1. The report "Delay threshold case on CML_BUF_X1" shows that the pair crosses at
1.020 V (tt) and 0.883 V (ss), off the middle of the stated swing, so delays are taken at the
pair's zero crossing.

The signoff bench ``pattern`` drives a de Bruijn sequence of order 5 at 1 Gb/s through the extracted
cell into four more, at the weakest legal levels. ``signoff run signoff/elementcml.toml`` gives these
figures, with the bench's limits of 10 ps, 300 mV and 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread of the crossing delay (ps)
     - Highest 0 below VDD (mV)
     - Lowest 1 below VDD (mV)
   * - tt
     - 4.22
     - 366.95
     - 9.10
   * - ss
     - 4.10
     - 381.57
     - 16.58

Most of that spread is a difference of about 2.5 ps between rising and falling edges, because the
two output nets are not drawn alike (Y_P's row is longer and its resistor lies higher). The
schematic gives under 0.2 ps on the same bench. The report "CML_BUF_X1 PRBS7 pattern"
(``make release-data``) gives PRBS7 at 1 and 2 Gb/s for the datasheet's eye diagrams.

Timing and power
~~~~~~~~~~~~~~~~

``make lib`` characterises the netlist that ``signoff extract`` writes, at tt and ss, and writes
``lib/elementcml_tt.lib`` and ``lib/elementcml_ss.lib``. Each transient drives A with the weakest
legal levels as a straight ramp, A_P and A_N moving together, and loads each output with the same
capacitance to ground. One run measures the rising and the falling edge. Delays run from the zero
crossing of the input pair to the zero crossing of the output pair, and slews from 20 % to 80 % of
the differential swing. The tables are 3 by 3, with input slews of 20, 100 and 400 ps and loads of
1, 6 and 24 fF on each output.

The transients bias the cell with ideal sources at the voltages that the fixture's bias settles to
at that corner, taken from its operating point in the same characterisation (VBN 0.5118 V and VBP
0.4022 V at tt, 0.5742 V and 0.2982 V at ss). Those sources hang on no supply of the cell, so the
measured supply carries the cell alone. Leakage is the cell's own static supply current times VDD in
each legal state, taken from the fixture's operating point with the cell on a supply of its own.
Energy is the supply's energy over an edge less the static draw and less one full-rail C VDD^2 for
the output load that the supply charges. A timing tool adds half of C VDD^2 for each pin that
switches, and the two pins of a pair switch on every edge, so its total is the supply's energy,
which is close to zero for a current-mode cell. The Liberty's energies are therefore negative.

These figures come from ``make lib`` at the middle of the tables (slew 100 ps, 6 fF).

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay rise / fall (ps)
     - Slew rise / fall (ps)
     - A_P / A_N capacitance (fF)
     - Leakage (uW)
     - Energy rise / fall (fJ)
   * - tt
     - 106.3 / 105.0
     - 218.8 / 213.9
     - 2.572 / 2.452
     - 29.58
     - -8.75 / -8.54
   * - ss
     - 116.6 / 115.4
     - 234.6 / 229.6
     - 2.533 / 2.412
     - 25.43
     - -7.10 / -6.92

The leakage agrees with I_SS times VDD by hand. The schematic's tail current of 24.65 uA times
1.2 V is 29.58 uW at tt. ``signoff run`` judges the Liberty's pins, senses, capacitance, leakage and
energy, and finds them within its bounds. It times every pin single-ended, so it cannot judge the
delays and slews at the crossing (report "Where signoff times a differential cell"). The bench
``crossing`` measures them again at one grid point (20 ps, 6 fF) in a plain deck, and its rows hold
the Liberty within 1 % of it (report "CML_BUF_X1 crossing check").

The report "FO4 delay of CML_BUF_X1 beside sg13g2_buf_1" (``make release-data``) puts each cell
between a driver and four loads of its own kind, on extracted netlists. CML_BUF_X1 takes 159.4 ps
at tt and 176.9 ps at ss (mean of both edges, pair crossing to pair crossing), and the kit's
sg13g2_buf_1 takes 83.8 ps and 134.6 ps at 50 % of VDD. CML_BUF_X1 slows by 11 % from tt to ss,
because the replica holds its load drop, where the kit's buffer slows by 61 %.

``make verilog`` writes ``verilog/CML_BUF_X1.v`` from the tt Liberty. Y_P follows A_P and Y_N
follows A_N while the pair holds two unlike known levels, and both outputs are x otherwise. The
specify delays are the Liberty's at slew 100 ps and 6 fF. VBN, VBP and VBPT follow the outputs as
inputs that the function ignores, so you can tie them to 1'bz or to any level. The model has no
supply ports, like the kit's models.

Drive both phases of a pair in the same simulation step. Icarus times each output from its own
input alone, so when the phases move in different steps (1.3 ps apart, say), the x reaches every
later stage at once and clears stage by stage as the new level arrives.

CML_TAPFILL
-----------

CML_TAPFILL is one site of rails, substrate and well taps, NWell and pSD. It has no devices and no
Metal3, and its only pins are VDD and VSS.

It has no logic, so the signoff bench ``tapfill`` stands in for its logic and arcs. The bench
measures the static supply power at each corner, and its row holds it at 1 nW. Magic extracts
only the rails' 54 aF, with no well junction, so the figure is 0 pW at tt and ss, and the row
catches a device or a short drawn into the cell. The Liberty gives the same zero.

The flow places fill after detailed routing. A Metal3 bias track in a fill cell would land on the
via stacks that the router put in the gap and short them to a bias net, so the fill carries no
tracks. Across a gap the router joins the bias pins of the cells on both sides, as it does where a
CML cell meets a kit cell.

OpenROAD's ``filler_placement`` fills single-height rows only. The block's flow therefore places a
CML_TAPFILL in every CMLSite site that no cell covers (``block/cml_fill.tcl``), and the kit's
sg13g2_fill_1 and sg13g2_fill_2 then take the single-height gaps beside kit cells.
