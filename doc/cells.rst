Cells
=====

Every cell is drawn by its module in ``elementcml/cells/`` from the project's PCells and the
double-height template, and its schematic is written by hand in ``cells/CELL.cdl``. A cell is a
whole number of CMLSite sites (0.48 um by 7.56 um) and sits in two rows of sg13g2_stdcell, so you
can abut it to the kit's cells and flip it about either axis.

CML_BUF_X1
----------

CML_BUF_X1 is the library's reference stage. The NMOS pair MN1 and MN2 steers the tail current of
MN3 into one of the two PMOS loads MP1 and MP2, whose gates sit on VBP. Y_P follows A_P. At
I_SS = 25 uA each load drops 400 mV, which is a differential swing of 800 mV by eq. 1 of "A Novel
Very Low Voltage Topology to implement MCML XOR Gates" (section II.A).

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
     - 1.92 / 0.13
     - 2
   * - MP1, MP2
     - loads on VBP
     - sg13_lv_pmos
     - 1.24 / 0.30
     - 1
   * - MN3
     - tail on VBN
     - sg13_lv_nmos
     - 3.84 / 2.00
     - 4

The tail is long so that its current holds within about 5 % over the V_DS that the pair leaves
it, as the VBN diode of CML_BIAS will. Each of its four fingers is 0.96 um by 2 um, the library's
unit device, so the tail is four units of 6.25 uA on the shared VBN. The pair is short and wide,
so that the weakest legal input (250 mV between A_P and A_N) steers nearly all of the tail current
into one load, as the levels below show.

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
and every source column drops to one Metal2 bar just above the VSS rail. The loads sit left and
right of the pair in the lower PMOS band, with their gates contacted below them. Each load gate
reaches the lower VBP track through a Via1, a Metal2 wire and a Via2. The drains of the pair run
up to an output row of Metal1 that meets the load drains, where the pins Y_N (left) and Y_P
(right) are drawn.

The tail fills the upper NMOS band. Its sources go up to the top VSS rail, its drains are joined
by a Metal2 bar, and a Metal2 column at the pair's middle source carries the tail node down to
the pair. The tail gates meet the VBN strap.

The three bias nets cross the cell on Metal3, and a Metal2 strap at a fixed x joins the two
pieces of each net inside the cell (VBN at x = 1.44 um, VBP at 2.40 um, VBPT at 8.64 um). Each bias
net is therefore one LEF pin, and a router may land on either piece.

Schematic results
~~~~~~~~~~~~~~~~~

The report "CML_BUF_X1 schematic levels" gives the levels of the schematic with ideal bias at tt
and ss, from ``python -m elementcml.characterise.schematic``. With the weakest legal inputs the
lowest 1 keeps 47.7 mV (tt) and 44.8 mV (ss) above VDD - 0.05 V, and the highest 0 keeps 70.5 mV
(tt) and 83.3 mV (ss) below VDD - 0.30 V. The tail carries 24.97 uA at tt and 24.13 uA at ss.

The differential swing is 839.8 mV at tt, 5 % above eq. 1, because the cell's tail works at a
higher V_DS than the replica's. The report "Delay threshold case on CML_BUF_X1" shows that the
pair does not cross at the middle of the stated swing, so delays are taken at the pair's zero
crossing.

Known weakness
~~~~~~~~~~~~~~

At the low level each PMOS load has about 0.42 V across it with an overdrive of about the same
size, so its incremental resistance is several times its large-signal value. The falling output
therefore settles slowly, and on the extracted cell the crossing delay depends on the bits before.
The load that settles like a resistor comes with its own work and is held in ``signoff/pending``.

CML_TAPFILL
-----------

CML_TAPFILL is one site of rails, substrate and well taps, NWell and pSD. It has no devices and no
Metal3, and its only pins are VDD and VSS.

The flow places fill after detailed routing. A Metal3 bias track in a fill cell would land on the
via stacks that the router put in the gap and short them to a bias net, so the fill carries no
tracks. Across a gap the router joins the bias pins of the cells on both sides, as it does where a
CML cell meets a kit cell.
