Design review findings
======================

"Design review of the plan" lists 26 findings against the plan "elementcml architecture". R1 to
R11 came from the first review, R12 to R16 from the second, R17 to R21 from the third and R22 to
R26 from the fourth, and the plan now carries a fix for each. The fourth review gives no severity
for its findings. Each finding is traced here to the test or run that covers it in this
repository, or to the issue with which that test comes. An open item is held by its row in
``signoff/pending``.

Findings R1 to R11
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 24 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by now, or where
   * - R1
     - A cell flipped about x beside an unflipped one takes its bias from the other Metal3 piece,
       which nothing joins in a routed block, so its tail floats.
     - blocks a release
     - Each cell draws the three Metal3 bias tracks with an in-cell Metal2 strap that joins the two
       pieces of each net. Each bias net is one LEF pin with one port.
     - Signoff lef passes on CML_BUF_X1 (9 pins). Signoff lvs extracts the two pieces as one net,
       and lvs:CML_BUF_X1 passes (9 devices and 9 ports match). In the routed block cml_block,
       rows alternate R0 and MX, and the placement report of ``make block`` lists 12 pairs of
       CML_BUF_X1 stacked on a shared VSS rail with one mirrored about x (it fails when there is
       none). Signoff ``routed`` passes its LVS on that block (136 devices match) and its DRC.
   * - R2
     - Fill placed after routing lands its Metal3 tracks on the router's via stacks in a gap and
       shorts a signal net to a bias net.
     - blocks a release
     - CML_TAPFILL has rails, taps, wells and implants only, with no Metal3.
     - The template check in ``tests/test_template.py`` fails a fill cell that carries Metal3.
       Signoff drc, lef and lvs pass on CML_TAPFILL (0 devices and 2 ports match). The flow of
       cml_block places 281 CML_TAPFILL after detailed routing (``block/cml_fill.tcl``), and
       signoff ``routed`` passes its DRC and LVS on that block.
   * - R3
     - About 2,400 characterisation transients take 30 to 60 minutes on 2 cores before signoff
       starts, and the study and the block transient ran in CI as well.
     - blocks a release
     - 3 by 3 delay and slew tables, 2 by 2 constraint tables with 6 steps, the study, searches and
       block transient under ``make release-data``, and each fault rebuilds only its own cell.
     - ``.ci/run`` prints each stage's time, the number of characterisation runs and
       ``signoff/pending``. Characterisation of CML_BUF_X1 is 22 ngspice runs for both corners,
       and ``make block`` prints the place-and-route stage of the first routed block. Constraint
       tables and the demonstrator are not built yet, so the 60-minute budget is not yet measured
       in full (pending row ``budget:ci``).
   * - R4
     - CML_BIAS and IREF on the measured VDD make CML_BUF_X1 read about 180 uW of leakage against
       its own 30 uW.
     - breaks every characterised cell
     - CML_BIAS and IREF hang on their own supply node at the corner's VDD.
     - The ideal bias fixture ``benches/fixture.sp`` hangs on its own supply node in every bench
       and in signoff's ``fixture`` of CML_BUF_X1, and the characteriser's ideal sources load no
       supply of the cell. Signoff's ``arcs`` leakage items pass at tt and ss, and the Liberty's
       leakage agrees with the schematic's tail current times VDD by hand (29.58 uW at tt).
       CML_BIAS enters the fixture with the bias issue.
   * - R5
     - A search whose bracket does not straddle the edge returns its bracket end, for example
       1.198 V as the stacked XOR's VDD,min.
     - degrades figures
     - Every search simulates both ends first and reports a figure as not met within the range
       when they do not straddle.
     - Not built yet. The first searches come with "CML_DLAT_X1 with the D/CK fault and
       constraint searches that must straddle", and the rule applies to every later search.
   * - R6
     - Eq. 7 puts the stacked XOR's minimum supply at 1.57 V, so it misses the swing at tt too, and
       a checker built on it cannot be trusted.
     - breaks a cell and the demonstrator
     - The stacked gate sits on a side branch outside the checker. R16 replaces the expected miss
       with a gate sized for headroom.
     - See R14 and R16.
   * - R7
     - At the weakest input the PMOS tail of CML_PBUF_X1 gives 20 uA, so 16 kOhm loads make a
       p-type 1 of 0.284 V.
     - breaks a central cell
     - The NMOS loads are sized at the weakest input, about 20 kOhm at full current, for about
       0.37 V.
     - Not built yet. The schematic level run comes with "CML_PBUF_X1: the n-to-p level shifter,
       drawn, characterised and signed off". The level check of CML_BUF_X1 ("CML_BUF_X1 schematic
       levels", section "Levels") is its pattern.
   * - R8
     - OpenSTA reads thresholds only at library level, so one percentage cannot serve n-type and
       p-type pins.
     - blocks release 0.2
     - R12 moves the delay point to the pair's crossing. How signoff reads thresholds is found
       with ``signoff run --only logic,liberty,arcs``, and arcs that it cannot time at the
       crossing stay in ``tool:`` rows with a second simulation standing in.
     - On CML_BUF_X1 signoff times each pin single-ended, an input at 50 % of its stated levels
       and an output at 50 % of its own settled levels (report "Where signoff times a
       differential cell"). Its delay and slew items stay in ``tool:`` rows, and the bench
       ``crossing`` stands in. The run on CML_PBUF_X1 comes with that cell.
   * - R9
     - With short tails the replica and the cells work at different V_DS, so CML_BUF_X1 swings
       0.90 V instead of 0.80 V.
     - degrades the eq. 1 figure
     - The reference branch repeats the replica's stack, and tails, sinks and the VBN diode are
       long.
     - CML_BUF_X1's tail is four fingers of 0.96 um / 2 um. The locked rows swing_eq1 and
       tail_current need CML_BIAS and stay in ``signoff/pending`` until the bias issue. The
       schematic with an ideal diode bias gives 24.97 uA and 839.8 mV at tt ("CML_BUF_X1
       schematic levels", sections "Bias" and "Swing against eq. 1").
   * - R10
     - At ss with the weakest inputs the folded and triple-tail XORs swing 273 and 282 mV, below
       300 mV.
     - breaks a central cell
     - Each cell's swing is budgeted at ss and checked on the schematic before layout, and a cell
       that misses gets a symmetric load or rebalanced currents.
     - Not built yet. The folded gate's run comes with "CML_XOR2_FOLD_X1 with the A-swap and
       mirror-cut faults". The triple-tail gate has no issue yet.
   * - R11
     - Area limits in um2 lie below their own site counts, so a cell drawn to its budget fails a
       locked row.
     - would block a locked row
     - Width budgets are in sites, and no area limit is locked.
     - No area limit is locked. CML_BUF_X1 is 24 sites (11.52 um), which is its budget of 24
       sites.

Findings R12 to R16
-------------------

The figures for R12 come from the runs of "Delay threshold case on CML_BUF_X1", section "Result",
on the CML_BUF_X1 schematic with ideal bias.

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 24 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by now, or where
   * - R12
     - Liberty delay is measured where one output passes VDD - 0.175 V, but the pair does not
       cross there, so the two outputs give two different delays for one event.
     - degrades every arc
     - Delays and constraints are measured at the zero crossing of each differential pair, and
       slews between 20 % and 80 % of the differential swing. Where signoff cannot time a
       crossing, the arcs stay in ``tool:`` rows with the second simulation standing in.
     - The threshold case report shows the error. The pair crosses at 1.050 V at tt and 0.918 V
       at ss, against 1.025 V and 0.905 V. Against the crossing delay (84.8 ps at tt, 91.8 ps at
       ss) the falling output is 35.6 % and 15.7 % late and the rising output 13.7 % and 7.2 %
       early. ``make lib`` times every arc at the crossings, and the bench ``crossing`` measures
       one grid point again with ``meas`` in a plain deck.
   * - R13
     - The stacked XOR's expected miss stays in ``signoff/pending``, which must be empty for a
       release, so no release can be cut.
     - blocks a release
     - 0.1, 0.2 and 0.3 are milestones, and a release is cut only from an empty list. The stacked
       XOR is sized for headroom (R16), so every one of the nine logic cells must meet its swing
       at ss.
     - The pending row ``release:cut`` holds the release rule, and ``signoff run --release`` runs
       before a release. The stacked XOR's row expects the swing to be met.
   * - R14
     - The PRBS checker only repeats the feedback equation, so it cannot flag a wrong bit, and an
       all-zero register passes.
     - breaks the demonstrator
     - The checker is a second 7-bit register of CML_DFF_X1 fed by the output stream, compared
       with the exclusive OR of its taps 6 and 7, and the block's bench fails an all-zero stream
       (section "Demonstrator checker" below).
     - Not built yet. The pending row ``demonstrator`` holds the rule. The block's bench at tt
       and ss with one bit forced wrong and with an all-zero start covers it.
   * - R15
     - With ideal bias in every fixture no row checks the VBPT that CML_BIAS makes, so a resized
       VBPT would starve CML_PBUF_X1 unseen.
     - hides a bias fault
     - Every DC level check keeps the real CML_BIAS in its fixture. Ideal bias is used only in
       transients, with values read from CML_BIAS of the same build.
     - Not built yet. The fault ``vbpt_weak`` comes with CML_PBUF_X1 and must fail its logic
       check. The pending row ``bias:vbpt_level_check`` holds the rule until then.
   * - R16
     - R6 took 2 um pairs, whose V_GS of about 0.59 V puts eq. 7 at 1.57 V. A stacked gate sized
       for headroom meets the swing.
     - changes a cell and the target
     - The stacked XOR is sized for headroom (64 um pairs in weak inversion on the library's VBN
       meet by 23 mV at ss and 75 mV at tt), and its headroom sets the unit's current density or
       its miss stays listed. Its area, input capacitance and delay go into the study.
     - Not built yet, and no issue names the cell yet. The schematic level run at ss on the
       library's VBN comes before layout, then signoff logic at ss and the study's VDD sweep. The
       pending row ``elementcml:logic:CML_XOR2_STK_X1/*`` holds it.

Findings R17 to R21
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 24 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by now, or where
   * - R17
     - The ``pattern`` bench was biased at a stored VBP, so a replica error could pass the DC
       check and still miss the end-of-bit level.
     - hides a bias fault
     - ``pattern`` is biased through the characterisation fixture, so the bias work that swaps
       the fixture to CML_BIAS swaps it too.
     - ``pattern`` instantiates ``BIAS_FIXTURE`` from ``benches/fixture.sp``, the fixture of every
       bench, whose replica loop sets VBP at each corner. Signoff's spec rows ``pattern_ddj``,
       ``pattern_high0`` and ``pattern_low1`` pass at tt and ss. The rows judge CML_BIAS once the
       bias issue puts it in the fixture.
   * - R18
     - A PMOS load cannot stay well inside triode at ss, so its low level settles slowly and the
       delay depends on the bit pattern.
     - breaks a cell
     - The load is judged by how it settles, its incremental to large-signal ratio is recorded,
       and a symmetric load or a PMOS beside an rppd resistor is allowed.
     - CML_BUF_X1's load is an rhigh resistor beside a 0.80 / 0.30 um PMOS on VBP. The report
       "CML_BUF_X1 schematic levels" records an incremental to large-signal ratio of 1.51 (tt) and
       1.35 (ss), and the ``pattern`` rows pass on the extracted cell with 1.21 ps (tt) and
       1.45 ps (ss).
   * - R19
     - Tails of different sizes on one VBN carry different current densities, so a cell misses its
       swing or doubles its current.
     - breaks a cell
     - One unit device, every tail and sink a whole number of units, and a ``tail`` PCell that
       takes a unit count.
     - The ``tail`` PCell takes a count of units of 0.96 um / 2 um (``tech.TAIL_UNIT``). In
       ``signoff run signoff/primitives.toml`` the bench ``tail`` holds the four-unit X1 tail at
       23.22 to 23.94 uA at V_DS = 0.3 V and 25.10 to 25.78 uA at 0.6 V over tt, ss and ff (locked
       rows tail_copy_low and tail_copy_high).
   * - R20
     - Two CML_BIAS halves short where their cells abut, because abutted bias tracks join in every
       flip.
     - blocks a release
     - Both CML_BIAS cells drive one set of bias nets, each fed by its own IREF.
     - The bench ``bias`` starts two extracted CML_BIAS cells, each with its own IREF, with 46
       CML_BUF_X1 loads on one set of bias nets from VBP at either rail. The project's rows
       ``bias_two_settle_from_vdd`` and ``bias_two_settle_from_vss`` hold VBP within 5 mV after
       500 ns, and signoff measured 132 to 207 ns at tt and ss. ``routed`` on the demonstrator
       covers the block, which is not built yet.
   * - R21
     - The ``pattern`` bench and the primitives' signoff run had no budget.
     - wastes budget
     - In CI ``pattern`` runs a de Bruijn sequence of order 5 at 1 Gb/s only. PRBS7 and 2 Gb/s
       run in ``make release-data``, and the budget table has lines for both runs.
     - ``pattern`` runs in the signoff stage of ``.ci/run``, and PRBS7 at 1 and 2 Gb/s runs in
       ``make release-data``. The primitives' run is the stage ``signoff-grid`` of ``.ci/run``.

Findings R22 to R26
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 24 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by now, or where
   * - R22
     - A single-stage NMOS-input OTA cannot drive VBP as low as a 0.40 / 0.30 um trim needs at ss
       and -40 C, so the replica's drop comes out too large and the swing exceeds its limit.
     - breaks a cell
     - CML_BIAS runs with its real OTA at tt, ss, ss at 25 C and ss at -40 C on the schematic
       before layout, and the trim is widened or the OTA gets a second stage.
     - The report "CML_BIAS schematic at the bias corners" runs the schematic with its real OTA at
       the four corners. A five-transistor OTA with a 2.4 / 0.30 um trim came out 18 to 78 mV high
       in probe runs, so CML_BIAS has a current-mirror OTA, whose output reaches from one V_DSsat
       above VSS to one below VDD, and CML_BUF_X1's trim is 0.80 / 0.30 um. VBP then lies between
       0.312 and 0.522 V, the replica within 2.9 mV, and the OTA's output devices keep at least
       138 mV beyond V_DSsat. On the extracted cells the locked ``swing_eq1`` row measures
       790.2 mV at tt, and the project's rows ``replica_error`` (within 10 mV) and ``vbp_margin``
       (at least 100 mV) pass at -40, 25 and 125 C at tt and ss.
   * - R23
     - rhigh's temperature coefficient cancels its corner shift at both signed-off corners, so the
       trim's widest and narrowest cases are never run.
     - degrades figures
     - The ``pattern`` rows and the bias bench's rows also run at -40 C and 25 C.
     - The bench ``replica`` runs the extracted CML_BIAS at -40, 25 and 125 C at tt and ss
       (``at = {temp = [-40, 25, 125]}``) for the rows ``replica_error`` and ``vbp_margin``. The
       report "CML_BIAS schematic at the bias corners" adds res_bcs at 125 C, where VBP is 0.752 V
       and the trim carries 2.12 uA. The ``pattern`` rows still run at tt and ss only, and their
       extra temperatures come with "Every bench biased by CML_BIAS, and CML_BIAS in the routed
       block".
   * - R24
     - NMOS loads with their gates at VDD carry half the current at ss, so the p-type levels of
       CML_PBUF_X1 miss.
     - breaks a cell
     - Each p-type load is an NMOS beside an rppd resistor that carries most of the current.
     - Not built yet. It comes with CML_PBUF_X1's level bench and its signoff ``logic`` items,
       held by the CML_PBUF_X1 rows of ``signoff/pending``.
   * - R25
     - A single-pole hand check at two time constants magnifies an error in tau, and a cell with
       ideal resistor loads is not single-pole.
     - degrades figures
     - The ``pattern`` bench's measurement is checked on a behavioural stage of one exact pole,
       and the ideal-load cell stays a second simulation of the trend only.
     - Not built yet. The pending row ``pattern:hand_check_1g`` holds the present hand check's
       miss, and the one-pole stage comes with "Every bench biased by CML_BIAS, and CML_BIAS in
       the routed block".
   * - R26
     - No primitive draws or proves the rhigh and rppd resistors that every logic cell and
       CML_BIAS hold.
     - blocks a release
     - A ``resistor`` PCell joins the grid proof, and the template lets a cell leave a PMOS band's
       pSD out where resistors lie.
     - The ``resistor`` PCell draws rhigh and rppd, and CML_BUF_X1's loads with it. The template
       check accepts a cell without the upper or lower PMOS pSD band, and pSD under a resistor's
       EXTBlock. GRID_RESISTOR holds both types at the least width and a long body, and passes
       the kit's DRC deck and LVS in ``signoff run signoff/primitives.toml``. LVS does not
       compare a resistor's body, so the project's row ``resistance`` holds every point's
       extracted resistance within 2 % of the kit model at its drawn w and l.

Demonstrator checker
--------------------

The PRBS output is delayed through seven more CML_DFF_X1, and the checker compares the live stream
with the exclusive OR of taps 6 and 7 of that chain. A wrong bit then upsets the comparison three
times, at the bit itself and six and seven clocks later, so the error flag is set. An all-zero
register also satisfies that comparison, so the block's bench fails a stream that stays at 0 for
seven clocks or more, which a 7-bit PRBS never does.

The extra flip-flops add 14 X1 tails to the bias nets. Counted from the plan's "Demonstrator"
section, with each folded XOR as two tails and each CML_PBUF_X1 as one, the block has about 32
X1-equivalent loads without the checker's register and about 46 with it. One CML_BIAS is
specified for 1 to 32 loads, so the block carries two CML_BIAS cells on one set of bias nets
(R20).
