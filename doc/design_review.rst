Design review findings
======================

"Design review of the plan" lists eleven findings against the plan "elementcml architecture", R1
to R11, and the plan now carries a fix for each. Each finding is traced here to the test or run
that covers it in this repository, or to the issue with which that test comes. An open item is
held by its row in ``signoff/pending``.

Findings R1 to R11
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 10 24 37

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by now, or where
   * - R1
     - A cell flipped about x beside an unflipped one takes its bias from the other Metal3 piece,
       which nothing joins in a routed block, so its tail floats.
     - blocks a release
     - Each cell draws the three Metal3 bias tracks with an in-cell Metal2 strap that joins the two
       pieces of each net. Each bias net is one LEF pin with one port.
     - Signoff lef passes on CML_BUF_X1 (9 pins). Signoff lvs extracts the two pieces as one net,
       and 5 devices and 9 ports match. The lvs item stays open in a ``tool:`` row, because signoff
       files the missing schematics of the cells not drawn yet under it, and the kit's LVS deck
       stands in. The routed block with a flipped cell beside an unflipped one comes with
       "CML_BIAS with its replica loop, and the first routed block".
   * - R2
     - Fill placed after routing lands its Metal3 tracks on the router's via stacks in a gap and
       shorts a signal net to a bias net.
     - blocks a release
     - CML_TAPFILL has rails, taps, wells and implants only, with no Metal3.
     - The template check in ``tests/test_template.py`` fails a fill cell that carries Metal3.
       Signoff drc and lef pass on CML_TAPFILL, and its lvs comparison passes with the same open
       ``tool:`` row as R1. Routed coverage comes with the routed block issue.
   * - R3
     - About 2,400 characterisation transients take 30 to 60 minutes on 2 cores before signoff
       starts, and the study and the block transient ran in CI as well.
     - blocks a release
     - 3 by 3 delay and slew tables, 2 by 2 constraint tables with 6 steps, the study, searches and
       block transient under ``make release-data``, and each fault rebuilds only its own cell.
     - ``.ci/run`` prints each stage's time and ``signoff/pending``. Characterisation and the
       routed block are not built yet, so the 60-minute budget is not yet measured in full. The
       stage times of "CML_BUF_X1 and CML_TAPFILL drawn and signed off in CI" go in its closing note.
   * - R4
     - CML_BIAS and IREF on the measured VDD make CML_BUF_X1 read about 180 uW of leakage against
       its own 30 uW.
     - breaks every characterised cell
     - CML_BIAS and IREF hang on their own supply node at the corner's VDD.
     - Not built yet. It comes with "Characterise CML_BUF_X1 at tt and ss: Liberty, Verilog and
       the first arcs".
   * - R5
     - A search whose bracket does not straddle the edge returns its bracket end, for example
       1.198 V as the stacked XOR's VDD,min.
     - degrades figures
     - Every search simulates both ends first and reports a figure as not met within the range
       when they do not straddle.
     - Not built yet. It comes with the characterisation issue, and the rule applies to every
       later search as well.
   * - R6
     - Eq. 7 puts the stacked XOR's minimum supply at 1.57 V, so it misses the swing at tt too, and
       a checker built on it cannot be trusted.
     - breaks a cell and the demonstrator
     - The miss is expected at both corners and listed, and the stacked gate sits on a side branch
       outside the checker.
     - The cell is not built yet. The schematic level check at ss with the weakest legal inputs
       exists for CML_BUF_X1 ("CML_BUF_X1 schematic levels", section "Levels", margins 44.8 mV on
       the 1 and 83.3 mV on the 0 at ss) and is the pattern each later cell follows before layout.
   * - R7
     - At the weakest input the PMOS tail of CML_PBUF_X1 gives 20 uA, so 16 kOhm loads make a
       p-type 1 of 0.284 V.
     - breaks a central cell
     - The NMOS loads are sized at the weakest input, about 20 kOhm at full current, for about
       0.37 V.
     - The cell is not built yet. The schematic level check of R6 is its pattern.
   * - R8
     - OpenSTA reads thresholds only at library level, so one percentage cannot serve n-type and
       p-type pins.
     - blocks release 0.2
     - Delay at 50 % and slew at 20 to 80 % of each pin's own swing, confirmed with
       ``signoff run --only logic,liberty,arcs``, and ``tool:`` rows where signoff reads against
       VDD. Case 1 below replaces the delay point with the pair's crossing.
     - Not built yet. It comes with the characterisation issue.
   * - R9
     - With short tails the replica and the cells work at different V_DS, so CML_BUF_X1 swings
       0.90 V instead of 0.80 V.
     - degrades the eq. 1 figure
     - The reference branch repeats the replica's stack, and tails, sinks and the VBN diode are
       long.
     - CML_BUF_X1's tail is 3.84 um / 2 um. The locked rows swing_eq1 and tail_current need
       CML_BIAS and stay in ``signoff/pending`` until the bias issue. The schematic with an ideal
       diode bias gives 24.97 uA and 839.8 mV at tt ("CML_BUF_X1 schematic levels", sections
       "Bias" and "Swing against eq. 1").
   * - R10
     - At ss with the weakest inputs the folded and triple-tail XORs swing 273 and 282 mV, below
       300 mV.
     - breaks a central cell
     - Each cell's swing is budgeted at ss and checked on the schematic before layout, and a cell
       that misses gets a symmetric load or rebalanced currents.
     - The cells are not built yet. The schematic level check of R6 is their pattern.
   * - R11
     - Area limits in um2 lie below their own site counts, so a cell drawn to its budget fails a
       locked row.
     - would block a locked row
     - Width budgets are in sites, and no area limit is locked.
     - No area limit is locked. CML_BUF_X1 is 22 sites (10.56 um) against its budget of 24
       sites.

Cases from the second review
----------------------------

Four cases of the issue "Cases from a second review of the plan" held for the plan. The figure for
case 1 comes from the runs of "Delay threshold case on CML_BUF_X1", section "Result", on the
CML_BUF_X1 schematic with ideal bias.

.. list-table::
   :header-rows: 1
   :widths: 4 20 9 20 18 10 19

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by now, or where
     - Outcome
     - Figure
   * - 1
     - Liberty delay is measured where one output passes VDD - 0.175 V, but the pair does not
       cross there, so the two outputs give two different delays for one event.
     - breaks every characterised cell
     - Delays and constraints are measured at the zero crossing of each differential pair. Where
       signoff cannot read that, the arcs stay in ``tool:`` rows with the second simulation.
     - Liberty comes with "Characterise CML_BUF_X1 at tt and ss: Liberty, Verilog and the first
       arcs", whose work takes the rule. The pending row ``characterise:zero_crossing`` holds it
       until then.
     - not built yet
     - The pair crosses at 1.050 V at tt and 0.918 V at ss, against 1.025 V and 0.905 V. Against
       the crossing delay (84.8 ps at tt, 91.8 ps at ss) the falling output is 35.6 % and 15.7 %
       late and the rising output 13.7 % and 7.2 % early.
   * - 2
     - The stacked XOR's expected miss stays in ``signoff/pending``, which must be empty for a
       release, so no release can be cut.
     - blocks every release
     - The suggested fix moves CML_XOR2_STK_X1 into the study as a reference circuit and requires
       the eight other logic cells to meet the swing, and calls releases 0.1 and 0.2 milestones. It
       changes the plan's release rule and cell list, so it is not applied here.
     - The pending row ``release:stacked_xor`` holds it as a decision on the plan.
     - still open and listed
     - none
   * - 3
     - The PRBS checker only repeats the feedback equation, so it cannot flag a wrong bit, and an
       all-zero register passes.
     - breaks the demonstrator
     - The checker compares the stream with a delayed copy of itself, and the block's bench fails
       an all-zero stream (section "Demonstrator checker" below).
     - The demonstrator is not built yet. The pending row ``demonstrator`` holds the rule.
     - not built yet
     - none
   * - 4
     - With ideal bias in every fixture no row checks the VBPT that CML_BIAS makes, so a resized
       VBPT would starve CML_PBUF_X1 unseen.
     - breaks a central cell
     - Every cell's DC level check keeps the real CML_BIAS in its fixture. Ideal bias is used only
       in delay and constraint transients, with values read from CML_BIAS of the same build.
     - CML_BIAS and the characterisation are not built yet, and their work takes the rule. The
       pending row ``bias:vbpt_level_check`` holds it until then.
     - not built yet
     - none

The plan's "Flow" section states that 50 % of a pin's stated swing is where the pair crosses.
The case 1 runs show that this does not hold for CML_BUF_X1 at either corner, because the falling
output is slower than the rising one (115.0 ps against 73.2 ps to the stated midpoint at tt). The
output pair also swings less than I_SS R with the weakest legal inputs (368 mV at tt and 378 mV at
ss, from the levels of the same runs).

Demonstrator checker
--------------------

The PRBS output is delayed through seven more CML_DFF_X1, and the checker compares the live stream
with the exclusive OR of taps 6 and 7 of that chain. A wrong bit then upsets the comparison three
times, at the bit itself and six and seven clocks later, so the error flag is set. An all-zero
register also satisfies that comparison, so the block's bench fails a stream that stays at 0 for
seven clocks or more, which a 7-bit PRBS never does.

The extra flip-flops add 14 X1 tails to CML_BIAS. Counted from the plan's "Demonstrator" section,
with each folded XOR as two tails and each CML_PBUF_X1 as one, the block has about 32 X1-equivalent
loads before the change and about 46 after it. CML_BIAS is specified for 1 to 32 loads, so the
block needs either a second CML_BIAS or a wider load range in the bias work.
