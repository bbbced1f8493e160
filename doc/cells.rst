Cells
=====

Every cell is drawn by its module in ``elementcml/cells/`` from the project's PCells and the
double-height template, and its schematic is written by hand in ``cells/CELL.cdl``. A cell is a
whole number of CMLSite sites (0.48 um by 7.56 um) and sits in two rows of sg13g2_stdcell, so you
can abut it to the kit's cells and flip it about either axis.

CML_BUF_X1
----------

CML_BUF_X1 is the library's reference stage. The NMOS pair MN1 and MN2 steers the tail current of
MN3 into one of two loads, and Y_P follows A_P. Each load is two rhigh resistors in series (XR1 and
XR2 for Y_N, XR3 and XR4 for Y_P) beside a PMOS whose gate sits on VBP (MP1, MP2). At I_SS = 25 uA
each load drops 400 mV, which is a differential swing of 800 mV by eq. 1 of "A Novel Very Low
Voltage Topology to implement MCML XOR Gates" (section II.A).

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
   * - XR1 to XR4
     - load resistors, two in series for each output
     - rhigh
     - 0.50 / 3.95
     - 1
   * - MP1, MP2
     - load trim on VBP
     - sg13_lv_pmos
     - 0.80 / 0.30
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
The load is therefore mostly resistor. Its two rhigh resistors together are about 26.3 kOhm at
res_typ and 25 C (the kit's model in an ngspice DC run), so they carry about 15 uA of the 25 uA, and
the PMOS carries the rest. The replica of CML_BIAS holds the same resistors and PMOS, and its loop
sets VBP so that the load drops I_SS times the 16 kOhm rppd reference at every corner. The swing
still follows the reference, and the PMOS trims away the rhigh spread, which is wider than rppd's.

The trim's width sets how low VBP must go. CML_BIAS drives VBP from a current-mirror OTA, whose
NMOS output device loses its margin when VBP comes close to ground. The table gives VBP as the ideal
loop of the bench fixture sets it in the schematic deck of the report "CML_BUF_X1 schematic levels",
at tt, at ss, and at ss with its temperature changed to -40 C and 25 C. A trim of 0.40 / 0.30 um
needs 0.184 V at ss and -40 C, so the trim is 0.80 / 0.30 um, which keeps VBP above 0.31 V. The
replica holds the same drop with either trim, and the levels and the swing move by less than 3 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBP with 0.40 / 0.30 um (V)
     - VBP with 0.80 / 0.30 um (V)
   * - tt, 25 C
     - 0.402
     - 0.525
   * - ss, -40 C
     - 0.184
     - 0.312
   * - ss, 25 C
     - 0.201
     - 0.335
   * - ss, 125 C
     - 0.300
     - 0.427

rhigh is used instead of rppd because of its area. At 1360 instead of 260 ohm per square, a 26 kOhm
load is 8 um long at the least width of 0.5 um, where rppd would need about 50 um.

A single 8 um resistor does not fit in half of the cell, so each load is split into two resistors
that lie one above the other. The kit's rhigh model adds 80e-6 / w ohm at each end (160 ohm at
w = 0.5 um), and two resistors have four ends where one has two. Each resistor is therefore 3.95 um
long instead of 4 um. The table compares the two in series with one 0.50 / 8.00 um resistor, from an
ngspice DC run of the kit's rhigh subcircuit at 25 C. Body and ends share one temperature
coefficient, so the differences hold at every temperature. The replica in ``benches/fixture.sp``
holds the same two resistors, so it stays an exact copy of one load.

.. list-table::
   :header-rows: 1

   * - Resistor corner
     - One 8.00 um resistor (kOhm)
     - Two 3.95 um resistors (kOhm)
     - Difference
   * - res_typ
     - 26.346
     - 26.342
     - -0.015 %
   * - res_wcs
     - 32.852
     - 32.767
     - -0.26 %
   * - res_bcs
     - 19.840
     - 19.917
     - +0.39 %

The report "CML_BUF_X1 schematic levels" (``python -m elementcml.characterise.schematic``) gives the
load's resistance at the low level, where it carries the full tail current. The incremental value
stays close to the resistor's own, because the PMOS adds little conductance near saturation. The
0.80 um trim runs at a smaller overdrive than the 0.40 um one, so it sits nearer saturation and the
ratio rises from 1.47 to 1.51 at tt and from 1.32 to 1.35 at ss, and from 1.77 to 1.86 at ss and
-40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Large-signal (kOhm)
     - Incremental (kOhm)
     - Incremental over large-signal
   * - tt
     - 16.06
     - 24.23
     - 1.51
   * - ss
     - 17.99
     - 24.22
     - 1.35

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

The cell is 24 sites wide (11.52 um, the whole budget) and covers 87.09 um2, the figure
``CML_BUF_X1.area_um2`` of ``signoff run signoff/elementcml.toml``. The kit's sg13g2_buf_1 covers
7.26 um2 (1.92 um by 3.78 um in its LEF).

Y_N's half of the cell lies left of the vertical centre line, and Y_P's half is its mirror image.
The resistors, the output plates and pins, the PMOS trims with their wiring and the pair's drains
are drawn once for Y_N and mirrored for Y_P, so both outputs carry the same wiring. Only the bias
straps and the tail's gate contact, with its Metal1 run to the VBN strap, are not mirrored, and
neither touches an output net. In the extracted netlist Y_N carries 1.344 fF of wiring capacitance
and Y_P 1.345 fF.

The pair is the ``pair`` PCell (side pattern, two fingers of 0.5 um for each device, ``gate_join``
poly), flipped about x in the lower NMOS band, so that its gates face the VSS rail and its drain
columns face the resistors. The two gates of each device are joined by a GatPoly strip with one
contact at the outer end, so the inputs carry no Metal2. MN1 and MN2 share their middle source
column on the centre line, and their drains (Y_N and Y_P) lie 0.51 um to either side of it and rise
straight into the output plates. The middle source column rises between them, past the PCell's
drain bars, to the Via1 where the tail wire lands. The input pins A_P (x = 4.32 um) and A_N
(x = 7.20 um) lie beside the outer gate pads, clear of the PCell's Metal2 bars, so that a router can
reach them in Metal2. Each pin is as tall as the pad (0.43 um), so a Via1 with its end caps fits on
it, and a Metal1 bridge of the least width (0.16 um) joins it to the pad on the side away from the
VSS rail.

The resistors lie in the lower PMOS band, where the template's pSD band is left out because an
rhigh resistor's pSD must be exactly its nSD. The two resistors of each load lie one above the
other and are joined by a Metal1 strip over their outer heads. The lower resistor's inner head is
the output, and the upper resistor's inner head is taken up to the VDD rail. The resistors keep
0.21 um between their SalBlock and the pair's gate ends. A Metal1 plate runs from the trim's drop
(x = 4.80 um for Y_N, 6.72 um for Y_P) over the output pin (Y_N at x = 5.28 um, Y_P at 6.24 um) to
the lower resistor's inner head.

The PMOS trims sit in the upper PMOS band with their sources on the VDD rail and their drains
towards the centre line. Each drain drops to its output plate in Metal2. Each gate runs outwards
in Metal1 to a Metal2 strap that joins both VBP tracks (x = 3.84 and 7.68 um). A trim's channel
runs from y = 4.32 to 5.12 um, inside the band's 4.26 to 5.50 um, with two contacts in each source
and drain column. Its gate contact lies above the channel, and its gate poly ends 0.26 um below the
tail's poly strip, where the rule asks for 0.18 um.

The tail is the ``tail`` PCell (four units, no source bar, ``gate_join`` poly), flipped about x at
the top of the upper NMOS band, so that its source stripes run up into the top VSS rail. Its gates
are joined by a GatPoly strip with one contact at the first finger, and a Metal1 run takes that
contact left to a Via1 on the VBN strap. With no gate bar in the way, a Metal2 wire on the centre
line drops straight from the PCell's drain bar, over the poly strip, to the pair's middle source.

The three bias nets cross the cell on Metal3, and a Metal2 strap at a fixed x joins the two
pieces of each net inside the cell (VBN at x = 0.96 um, VBP at 3.84 um, VBPT at 10.56 um). The VBN
and VBPT straps lie at each other's mirror place near the sides, each over the joint of one load's
two resistors, which swings half as far as the output. The VBP strap of Y_N's trim is the
template's, and Y_P's trim has its mirror image. Each bias net is one LEF pin, and a router may
land on either piece. The pin shapes are 1.44 um of each track centred on its strap, and the rest
of the track is an obstruction in the LEF. The drawn tracks still run to both sides, so abutted
cells join their bias nets in metal. OpenROAD's detailed router takes pins of one net that touch as
joined, and its own connectivity check then fails, so the pins of two abutted cells must not touch,
and every cell's bias pins are routed. Pins that ran across the whole cell made OpenROAD's pin
access take 120 s for the 22-site drawing of this cell, against 5 s with the short pins.

Magic extracts each resistor body as a net of its own that floats, with about 1 fF to its
neighbours. The kit's rhigh model carries the body's own capacitance, so this only drops a small
coupling from the extracted netlist.

Results
~~~~~~~

Every bench biases the cell with ``benches/fixture.sp``, an ideal stand-in for CML_BIAS with the
same replica and rppd reference. The report "CML_BUF_X1 schematic levels" gives the schematic's
levels at the weakest legal inputs. The lowest 1 keeps 42.3 mV (tt) and 35.6 mV (ss) above
VDD - 0.05 V, and the highest 0 keeps 73.7 mV (tt) and 90.5 mV (ss) below VDD - 0.30 V. The tail
carries 24.65 uA at tt and 23.55 uA at ss, and the differential swing at tt is 797.3 mV, against
800 mV by eq. 1. The report "Delay threshold case on CML_BUF_X1" shows that the pair crosses at
1.028 V (tt) and 0.890 V (ss), off the middle of the stated swing, so delays are taken at the
pair's zero crossing.

The signoff bench ``pattern`` drives a de Bruijn sequence of order 5 at 1 Gb/s through the extracted
cell into four more, at the weakest legal levels. Its limits are 10 ps, 300 mV and 50 mV. The table
gives the figures of three drawings, the last with either trim. The 22-site drawing comes from
``signoff run signoff/elementcml.toml`` on commit 5c0b9c3. The 24-site drawing with the PCells'
Metal2 gate bars (commit 4fefc21) comes from ``signoff run signoff/elementcml.toml --only
drc,abutment,lvs,pex,lef,original,logic,spec``, and this drawing, whose pair and tail join their
gates in poly, from the same run with ``faults`` added on commit 743505f. These three have the
0.40 / 0.30 um trim. The figures of the 0.80 / 0.30 um trim come from ``signoff sim
signoff/elementcml.toml pattern`` at tt and ss on commit e6a7f0e, whose cell, fixture and Liberty
are those of f5ec3db.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawing
     - Spread of the crossing delay (ps)
     - Highest 0 below VDD (mV)
     - Lowest 1 below VDD (mV)
   * - tt
     - 22 sites
     - 4.22
     - 366.95
     - 9.10
   * - tt
     - 24 sites, gate bars
     - 1.90
     - 365.96
     - 9.10
   * - tt
     - 24 sites, gates joined in poly
     - 0.83
     - 370.09
     - 9.10
   * - tt
     - 24 sites, gates joined in poly, 0.80 um trim
     - 1.21
     - 367.84
     - 7.70
   * - ss
     - 22 sites
     - 4.10
     - 381.57
     - 16.58
   * - ss
     - 24 sites, gate bars
     - 2.33
     - 380.39
     - 16.59
   * - ss
     - 24 sites, gates joined in poly
     - 1.04
     - 385.45
     - 16.59
   * - ss
     - 24 sites, gates joined in poly, 0.80 um trim
     - 1.45
     - 383.32
     - 14.39

In the 22-site drawing about 2.5 ps of the spread was a difference between rising and falling
edges, because Y_P's Metal1 row was longer and its resistor lay higher than Y_N's. With the two
halves drawn alike, the Liberty's rise and fall delays agree within 0.01 ps, and what is left of
the spread is the same for both edges. The schematic gives under 0.2 ps on the same bench (0.15 ps
at tt with the 0.80 um trim). The wider trim adds 0.38 ps at tt and 0.41 ps at ss to the spread and
raises the lowest 1 by 1.4 mV at tt and 2.2 mV at ss. The report "PRBS7 on CML_BUF_X1" (``make
release-data``) gives PRBS7 at 1 and 2 Gb/s for the datasheet's eye diagrams.

The same floor plan has been drawn three times. The first drawing placed the pair and tail of the
``mos`` PCell, the pair with one gate contact at the outer end of each device and its source bar by
the VSS rail. The second placed the ``pair`` and ``tail`` PCells with their Metal2 gate bars. The
pair's gate bars added their capacitance to each input and ran 0.34 um from the source bar. The
tail's gate bar lay across the centre line, so the tail's drains dropped past it to a second Metal2
bar just below it, where the tail wire started. This drawing joins the gates in poly
(``gate_join`` poly), bridges the input pins to their pads with a narrow strip, and drops the tail
wire straight from the tail's own drain bar. Its trim was then widened from 0.40 / 0.30 um to
0.80 / 0.30 um (section "Loads"). The table gives each drawing's figures. The earlier two were
drawn again from the layout code of commits e99a68b and 4fefc21 with the current PCells, whose
default drawing is unchanged, and measured with ``signoff sim signoff/elementcml.toml pattern``,
``python -m elementcml.characterise.library`` and ``python -m elementcml.characterise.fo4_kit``.
This drawing's figures with the 0.40 um trim come from the signoff run above, ``make views-update``
and ``make release-data`` on commit 743505f, and with the 0.80 um trim from ``signoff sim``, ``make
views-update`` and ``make release-data`` on commit f5ec3db. The other capacitances are Magic's
wiring capacitance in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``mos`` PCell
     - Gate bars
     - Gates joined in poly
     - Poly, 0.80 um trim
   * - A_P and A_N capacitance at tt / ss (fF, Liberty)
     - 2.475 / 2.436
     - 2.812 / 2.770
     - 2.413 / 2.371
     - 2.414 / 2.374
   * - Each input to the tail node (fF)
     - 0.063
     - 0.159
     - 0.052
     - 0.052
   * - A_P to A_N (fF)
     - 0.011
     - 0.121
     - 0.041
     - 0.041
   * - Tail node to VBN (fF)
     - 0.60
     - 2.12
     - 0.37
     - 0.36
   * - Each output to the tail node (fF)
     - 0.57
     - 0.58
     - 0.56
     - 0.58
   * - Pattern spread at tt / ss (ps)
     - 0.94 / 1.15
     - 1.90 / 2.33
     - 0.83 / 1.04
     - 1.21 / 1.45
   * - FO4 delay at tt / ss (ps)
     - 148.7 / 165.3
     - 162.6 / 181.2
     - 144.9 / 160.1
     - 150.9 / 165.7

What is left of the spread comes from wiring capacitance. With the 0.40 um trim, taking every
wiring capacitor out of the extracted netlist gives 0.04 ps at tt. Taking out only the two
capacitors between the inputs and the tail node gives 0.72 ps, and taking out every capacitor to
the tail node gives 0.53 ps, so the tail node's coupling accounts for about a third of it. With the
0.80 um trim the same three cuts give 0.08, 1.07 and 0.81 ps against 1.21 ps, and the tail node's
coupling is again about a third. The largest of those capacitors are the ones between each output
and the tail node, which are about the same in all three drawings. With the 0.80 um trim each
drain drop in Metal2 is about 0.3 um longer, each output carries 0.04 fF more wiring, and its
coupling to VBP rises from 0.15 to 0.18 fF.

The input pair is side by side rather than common-centroid. A common-centroid row (S DA S DB S DB S
DA S, four fingers of 0.25 um for each device) maps each device onto itself when it is mirrored, so
it cannot give Y_N and Y_P mirror-image wiring. One drain has to cross the other device on a long
Metal2 bar, and A's gates need a second bar across the pair. A trial layout of that form, drawn
with the ``mos`` PCell and clean in DRC and LVS, put 3.11 fF of wiring on Y_N against 1.59 fF on
Y_P, 1.34 fF of it from Y_N's bar beside the A_P gate bar. The pattern bench then spread the
crossing delay by 32.52 ps at tt and 38.17 ps at ss, past the 10 ps limit, against 0.92 and 1.12 ps
for the side-by-side pair drawn the same way, so the side-by-side pair is kept. Its two devices lie
1.02 um apart, so a process gradient across the pair is not cancelled and shows as input offset,
which the pattern bench does not see.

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
0.5245 V at tt, 0.5742 V and 0.4270 V at ss). Those sources hang on no supply of the cell, so the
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
     - 101.3 / 101.3
     - 206.2 / 206.2
     - 2.414 / 2.414
     - 29.58
     - -8.65 / -8.64
   * - ss
     - 110.8 / 110.8
     - 219.5 / 219.5
     - 2.374 / 2.374
     - 25.44
     - -7.01 / -7.00

The leakage agrees with I_SS times VDD by hand. The schematic's tail current of 24.65 uA times
1.2 V is 29.58 uW at tt. ``signoff run`` judges the Liberty's pins, senses, capacitance, leakage and
energy, and finds them within its bounds. It times every pin single-ended, so it cannot judge the
delays and slews at the crossing (report "Where signoff times a differential cell"). The bench
``crossing`` measures them again at one grid point (20 ps, 6 fF) in a plain deck, and its rows hold
the Liberty within 1 % of it (report "CML_BUF_X1 crossing check").

The report "FO4 delay of CML_BUF_X1 beside sg13g2_buf_1" (``make release-data``) puts each cell
between a driver and four loads of its own kind, on extracted netlists. CML_BUF_X1 takes 150.9 ps
at tt and 165.7 ps at ss (mean of both edges, pair crossing to pair crossing), and the kit's
sg13g2_buf_1 takes 83.8 ps and 134.6 ps at 50 % of VDD. CML_BUF_X1 slows by 10 % from tt to ss,
because the replica holds its load drop, where the kit's buffer slows by 61 %. The 0.80 um trim
adds 0.15 fF of drain junction to each output (report "FO4 delay of CML_BUF_X1 beside
sg13g2_buf_1", section "Hand check"), and with the longer wiring it slows the FO4 delay by 6.0 ps
at tt and 5.6 ps at ss and the Liberty's delay at 100 ps and 6 fF by 5.1 ps at tt and 5.5 ps at
ss.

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

CML_BIAS
--------

CML_BIAS makes the three bias voltages of the library from one reference current. IREF (25 uA)
flows into the diode MN1 of four tail units, and the rhigh resistor XR1 filters its gate voltage
into VBN, so every tail on VBN copies I_SS. A replica half buffer (MN2, MN3, XR2, XR3 and MP1) runs
beside a reference stack (MN4, MN5 and 16 kOhm of rppd in XR4 and XR5). A current-mirror OTA
compares the replica's output ROUT with the reference's REF and drives VBP until the replica's
load drops I_SS times 16 kOhm. MN11 copies VBN into the PMOS diode MP6, which sets VBPT. MP7, MN12
and MP8 decouple VBP, VBN and VBPT. The schematic is ``cells/CML_BIAS.cdl``.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Model
     - W / L (um)
     - Fingers
   * - MN1
     - VBN diode, four tail units
     - sg13_lv_nmos
     - 3.84 / 2.00
     - 4
   * - XR1
     - filter from MN1's gate to VBN
     - rhigh
     - 0.50 / 3.95
     - 1
   * - MN2, MN4
     - replica and reference pair devices, gates on VDD
     - sg13_lv_nmos
     - 1.00 / 0.13
     - 2
   * - MN3, MN5
     - replica and reference tails on VBN
     - sg13_lv_nmos
     - 3.84 / 2.00
     - 4
   * - XR2, XR3
     - replica load resistors
     - rhigh
     - 0.50 / 3.95
     - 1
   * - MP1
     - replica load trim on VBP
     - sg13_lv_pmos
     - 0.80 / 0.30
     - 1
   * - XR4, XR5
     - 16 kOhm reference
     - rppd
     - 0.50 / 15.50
     - 1
   * - MN6, MN7
     - OTA input pair on REF and ROUT
     - sg13_lv_nmos
     - 1.92 / 1.00
     - 2
   * - MN8
     - OTA tail on VBN, one tail unit
     - sg13_lv_nmos
     - 0.96 / 2.00
     - 1
   * - MP2, MP3
     - OTA load diodes
     - sg13_lv_pmos
     - 2.00 / 1.00
     - 2
   * - MP4, MP5
     - OTA mirror outputs, half of each diode
     - sg13_lv_pmos
     - 1.00 / 1.00
     - 1
   * - MN9, MN10
     - OTA output mirror, MN10 drives VBP
     - sg13_lv_nmos
     - 0.96 / 4.00
     - 1
   * - MN11
     - VBN copy into the VBPT diode
     - sg13_lv_nmos
     - 3.84 / 2.00
     - 4
   * - MP6
     - VBPT diode, four PMOS tail units
     - sg13_lv_pmos
     - 3.84 / 2.00
     - 4
   * - MP7
     - VBP decoupling and loop compensation, 27.0 um2 of gate
     - sg13_lv_pmos
     - 6.56 / 4.12
     - 8
   * - MN12
     - VBN decoupling, 21.6 um2 of gate
     - sg13_lv_nmos
     - 4.80 / 4.50
     - 5
   * - MP8
     - VBPT decoupling, 9.00 um2 of gate
     - sg13_lv_pmos
     - 2.48 / 3.63
     - 2

The two rppd resistors of 15.50 um add up to 16.017 kOhm at res_typ and 25 C, heads included
(+0.11 % on 16 kOhm), from an ngspice operating point of the kit's rppd subcircuit. One resistor of
31.24 um, as in ``benches/fixture.sp``, gives 15.999 kOhm.

Circuit
~~~~~~~

The OTA is a current-mirror OTA. Its input pair MN6/MN7 works into the diodes MP2 and MP3, MP5 copies
MP3's current up into VBP, and MP4 with the NMOS mirror MN9/MN10 copies MP2's current down. Only VBP
is a high-impedance node, so the loop is compensated at VBP by MP7 and the cells' trims, and VBP can
swing from about one V_DSsat above VSS to one below VDD. A five-transistor OTA was tried first, in
probe runs of the schematic with a 2.4 / 0.30 um trim. Its output cannot fall much below its inputs
less a threshold, and its gain at that VBP was about 24, so the replica came out 18 mV (tt) to 78 mV
(ss) high. MP4 and MP5 are half of
their diodes, so the OTA's output current and its transconductance are halved, which keeps the loop's
unity-gain frequency below the mirror poles. Its tail is one tail unit (6.25 uA).

The trim MP1, like CML_BUF_X1's, is 0.80 / 0.30 um. With the earlier 0.40 / 0.30 um trim, VBP had to
reach 0.185 V at ss and -40 C, where MN10 kept only 5 to 23 mV beyond V_DSsat. With 0.80 um, VBP
stays between 0.31 and 0.52 V at the four corners below.

The replica and reference pair devices MN2 and MN4 have their gates on VDD, where the weakest legal 1
is VDD - 0.05 V. That needs no 50 mV source, and both tails still work at the same V_DS. A schematic
run with an ideal 50 mV source in the gates moved the buffer's highest 0 by 1.7 mV (tt) and 2.6 mV
(ss), which that source would have won.

The report "CML_BIAS schematic at the bias corners" (``python -m elementcml.characterise.bias_corners``)
gives the operating points. The margins are the V_DS of MN10 and MP5 beyond their V_DSsat.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBP (V)
     - Replica error (mV)
     - MN10 margin (mV)
     - MP5 margin (mV)
     - Trim MP1 (uA)
   * - tt, 25 C
     - 0.522
     - +2.12
     - 325
     - 491
     - 9.82
   * - ss, 125 C, res_wcs
     - 0.424
     - -0.12
     - 168
     - 431
     - 7.36
   * - ss, 25 C, res_wcs
     - 0.334
     - -2.38
     - 138
     - 563
     - 10.90
   * - ss, -40 C, res_wcs
     - 0.312
     - -2.88
     - 151
     - 615
     - 12.60
   * - tt, 125 C, res_bcs
     - 0.752
     - +7.32
     - 493
     - 217
     - 2.12

On the extracted cell, ``signoff sim signoff/elementcml.toml bias`` gives a phase margin of 73 deg
(tt) and 79 deg (ss) with one CML_BUF_X1 on VBP, and 82 and 85 deg with 32, at unity-gain frequencies
of 3.8 to 13.1 MHz. With VDD and IREF already on, VBP settles within 5 mV 159 to 248 ns after it is
released from either rail with 1 or 32 loads, and 132 to 207 ns with two CML_BIAS cells and 46 loads.
CML_BIAS draws 82.9 uA (tt) and 75.6 uA (ss) besides IREF, within the budget of 4 I_SS.

With mismatch, ``signoff sim signoff/elementcml.toml swing`` (30 samples at tt) spreads CML_BUF_X1's
highest 0 with a sigma of 24 mV, down to 319.0 mV below VDD against the 300 mV that the levels allow,
and the differential swing from 706 to 870 mV. VBP itself moves with a sigma of 10.9 mV. No run has
split the spread by device. By estimate, a threshold mismatch of about 10 mV on a trim of 0.24 um2
moves the trim's current by about 1 uA, and the drop across a load of about 20 kOhm by some 20 mV,
which is of the order of the spread.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Use
   * - IREF
     - input
     - Metal1
     - 25 uA reference current into MN1
   * - VBN, VBP, VBPT
     - output
     - Metal3
     - bias tracks, each driven through its strap
   * - VDD, VSS
     - inout
     - Metal1
     - rails

Floor plan
~~~~~~~~~~

The cell is 140 sites wide (67.20 um) and covers 508.03 um2, the figure ``CML_BIAS.area_um2`` of
``signoff run`` on a configuration that lists its schematic and layout. Every device is a PCell of
the library, and internal wiring runs on Metal1 and Metal2 only.

.. list-table::
   :header-rows: 1

   * - Band
     - Devices, left to right
   * - upper NMOS (6.12 to 7.08 um)
     - MN12, MN9/MN10
   * - upper PMOS (4.26 to 5.50 um)
     - MP6, MP8, MP7, MP1, MP3/MP5, MP2/MP4
   * - lower PMOS (2.06 to 3.30 um)
     - XR1, XR5, XR4, XR2, XR3, with the band's pSD left out
   * - lower NMOS (0.48 to 1.44 um)
     - MN11, MN1, MN3, MN5, MN4, MN2, MN6/MN7, MN8

The lower PMOS band holds the resistors in one row, as CML_BUF_X1 does, so every resistor lies in
the NWell and its third terminal is VDD. The 33.4 um of rppd with its heads is the longest object in
the cell, and REF sits at its right end over MN4. A second row of resistors does not fit over the
lower NMOS band, because the gate heads of the 0.96 um tail units come up to 1.81 um and the
SalBlock of a resistor must keep 0.20 um from them.

The upper PMOS band sets the width. A device of 0.96 um fingers has no room for its gate heads
inside its band, so each NMOS band faces its gates into the gap beside the PMOS band next to it, and
a PMOS device in the same column has to face its gates the other way, towards the VDD rail. That is
possible only for fingers of 0.82 um or less, because the gate strip must keep 0.22 um from the rail
along its run and its poly ends must keep 0.18 um from the NMOS gate heads above. MP7 is therefore
drawn with eight fingers of 0.82 um towards the rail, so that MN12 and MN9/MN10 can face their gates
down over it. Its gate strip closes off the inner source and drain columns from the rail, so they
join its first column on a Metal2 run, and only its first and last columns reach the rail in
Metal1. MP6, MP8 and the OTA mirrors face theirs up, and nothing faces down over them. MN12 has five
fingers of the schematic's 4.5 um length, so it has 21.6 um2 of gate where 18 um2 are needed.
MP6, MP8 and MP7 stand 0.21 um apart, the least Activ space.

MP7 is also the compensation capacitor of the replica loop, whose unity-gain frequency is 8 to
16 MHz. The distributed resistance of a long channel gives a MOS capacitor a corner of its own,
above which it stops acting as a capacitor, and the corner falls with the square of the channel
length. The kit's quasi-static PSP model does not show this, so no simulation of the cell can catch
it and the layout must avoid it. MP7 and MP8 therefore have fingers of at most the schematic's
4.5 um and at least its gate area (27 and 9 um2). MP7's 4.12 um fingers put its corner about
16 times higher than two fingers of 16.47 um in the same band would. Every finger costs 0.38 um of
the band. The extra fingers take 2.64 um, of which the closer spacing wins back 0.24 um, so the
cell is 5 sites wider than with long fingers.

The replica stack lies beside the reference stack. MN3 and MN5 are two tail PCells side by side, and
MN4 and MN2 are two ``mos`` PCells side by side next to them, mirror images of each other with their
gate contacts on their outer sources. REF rises from MN4's drain straight into XR4's head, and ROUT
from MN2's drain into XR2's head, with MP1's drain directly above it. The OTA pair MN6/MN7 is one
``pair`` PCell right of MN2, with MN7 (ROUT) on the left and MN6 (REF) on the right. Its drains rise
over the replica resistors and the VDD rail to the gate bars of the ``mirror`` PCells MP3/MP5 and
MP2/MP4 straight above it. MN9/MN10 is a ``mirror`` PCell in the upper NMOS band over the right end
of MP7, so VBP joins MN10, MP7, MP1, its strap and MP5 within 16 um. VBP runs from MN10's drain over
MN9/MN10 to its strap and from there along MP7's gate strip, because a drop across MP7 would cut
the Metal2 run of MP7's inner columns. MN11 lies under MP6 and MP8, so VBPT stays in the left end of
the cell with its strap.

.. list-table::
   :header-rows: 1

   * - Strap
     - x (um)
     - Place
   * - VBPT
     - 0.48
     - left of MN11 and MP6
   * - VBN
     - 18.24
     - between MN1's drain bar and MN3, and at MN12's gate pad
   * - VBP
     - 55.20
     - between MP7 and MP1, over the gap between REF and ROUT

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Devices
     - Drawing
     - Distance between centroids (um)
   * - MN3, MN5
     - two tail PCells side by side
     - 10.12
   * - MN4, MN2
     - two ``mos`` PCells side by side, mirror images
     - 1.62
   * - MN6, MN7
     - ``pair`` PCell, pattern side
     - 2.76
   * - MP3/MP5, MP2/MP4
     - ``mirror`` PCell, fingers B B A, diode on B
     - 2.07
   * - MN9, MN10
     - ``mirror`` PCell, one finger each
     - 4.38

The PCells draw no dummies by default, so no device group has them. The tail PCell
draws one device, so MN3 and MN5 cannot be interleaved, and a gradient across their 10 um shows as
a difference between the replica and reference currents. The replica's load is rhigh and the
reference is rppd, as the schematic has them.

Wiring
~~~~~~

``signoff run`` extracts 125.1 fF of wiring in all. The table gives the nets of the loop.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
     - Route
   * - REF
     - 4.59
     - 8 um of Metal2 track from XR4's head to MN6's gate pad
   * - ROUT
     - 2.92
     - 2 um of Metal2 track to MN7's gate pad, MP1's drain straight above
   * - D1, D2
     - 4.19, 4.16
     - straight up from the OTA's drains to the PMOS mirrors
   * - N1
     - 10.10
     - 17 um of Metal2 round the right end of MP2/MP4 to MN9's gate bar
   * - VBP
     - 54.00
     - about 18 um of Metal2, and the Metal3 tracks across the cell

Most of VBP's wiring capacitance is 28.7 fF to VBPT, because their Metal3 tracks run 0.22 um apart
over the whole 67.2 um of the cell. VBP also carries 15.4 fF to VDD, and 3.83 fF to N1 where it
passes between the two N1 bars of MN9/MN10 on its way to the strap. REF carries 1.94 fF to VBN where
its track runs beside VBN's.
