Delay threshold case on CML_BUF_X1
==================================

This report is written by ``python -m elementcml.characterise.threshold_case``. The figures in it come from that
command's ngspice runs of ``benches/case_threshold.sp`` in ``build/threshold_case/tt`` and ``build/threshold_case/ss``.
Run the command again to refresh it after you change the cell or the deck.

Testbench
---------

The cell is the CML_BUF_X1 schematic biased by the fixture ``benches/fixture.sp`` on a supply of its
own (VBN from 25 uA into a diode of the tail's size, VBP from a replica half buffer in a high-gain
loop against a 16 kOhm rppd reference). The loop drives VBP through a 16 kHz low-pass, and VBN and
VBP carry 10 pF of decoupling, because the bare loop rings once the cell switches. Neither changes
the operating point, and the runner fails the run if either bias net moves by more than
1 mV.

A_P and A_N are driven as a differential ramp between VDD - 0.30 V and
VDD - 0.05 V (the weakest legal levels) with a 50 ps transition from 0 to
100 %. A goes from 0 to 1 at 1 ns and back to 0 at 8 ns, and each output is loaded by 5 fF.
Every delay starts where A_P crosses A_N. The pair crossing is where Y_P crosses Y_N, and each
single-ended delay ends where one output passes VDD - 0.175 V, the midpoint of the stated
swing. The error is a single-ended delay against the pair crossing delay of the same event.

Levels
------

The high and low levels are read 50 ps before each event. The real midpoint is the mean of the
four levels, and the last column gives the output voltage at which the pair crosses.

======  ============  ===========  ============  ===========  =================  ===================  =================
Corner  Y_P high (V)  Y_P low (V)  Y_N high (V)  Y_N low (V)  Real midpoint (V)  Stated midpoint (V)  Pair crossing (V)
======  ============  ===========  ============  ===========  =================  ===================  =================
tt      1.1923        0.8263       1.1923        0.8263       1.0093             1.0250               1.028
ss      1.0656        0.6895       1.0656        0.6895       0.8775             0.9050               0.890
======  ============  ===========  ============  ===========  =================  ===================  =================

Delays at tt (mos_tt, VDD 1.20 V, 25 C)
---------------------------------------

========  =========================  ==========  =========
Event     Measured where             Delay (ps)  Error (%)
========  =========================  ==========  =========
A 0 to 1  Y_P crosses Y_N            77.6        reference
A 0 to 1  Y_N falls through 1.025 V  79.8        +2.9
A 0 to 1  Y_P rises through 1.025 V  76.0        -2.0
A 1 to 0  Y_P crosses Y_N            77.6        reference
A 1 to 0  Y_P falls through 1.025 V  79.8        +2.9
A 1 to 0  Y_N rises through 1.025 V  76.0        -2.0
========  =========================  ==========  =========

Delays at ss (mos_ss, VDD 1.08 V, 125 C)
----------------------------------------

========  =========================  ==========  =========
Event     Measured where             Delay (ps)  Error (%)
========  =========================  ==========  =========
A 0 to 1  Y_P crosses Y_N            84.5        reference
A 0 to 1  Y_N falls through 0.905 V  74.5        -11.8
A 0 to 1  Y_P rises through 0.905 V  93.1        +10.2
A 1 to 0  Y_P crosses Y_N            84.5        reference
A 1 to 0  Y_P falls through 0.905 V  74.5        -11.8
A 1 to 0  Y_N rises through 0.905 V  93.1        +10.2
========  =========================  ==========  =========

Result
------

At tt the pair crosses at 1.028 V, above the stated midpoint of 1.025 V, and a single-ended delay
differs from the crossing delay by up to 2.9 %.
At ss the pair crosses at 0.890 V, below the stated midpoint of 0.905 V, and a single-ended delay
differs from the crossing delay by up to 11.8 %.
For each event the two outputs give delays on either side of the pair crossing, in no fixed order,
so the single-ended midpoint gives two delays for one event.
