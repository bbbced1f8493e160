Where signoff times a differential cell
=======================================

The Liberty of CML_BUF_X1 holds delays from the zero crossing of the input
pair to the zero crossing of the output pair, and slews from 20 % to 80 % of
the differential swing. Its thresholds (50 % for delay, 20 % and 80 % for
slew) are therefore read on the differential signal ``V(Y_P) - V(Y_N)``, whose
zero is its 50 % point. This report gives what ``signoff run --only
logic,liberty,arcs`` does with them instead.

What was run
------------

- ``signoff run signoff/elementcml.toml --only logic,liberty,arcs -v`` in a
  copy of the project, on the Liberty that ``make lib`` writes. ``logic``,
  ``liberty``, capacitance, leakage and energy of CML_BUF_X1 pass at tt and ss.
  Every delay and slew item of ``arcs`` was compared, and most fail.
- The tt deck that signoff wrote for the arcs
  (``build/signoff/elementcml/models/CML_BUF_X1/tt/arcs1-0.sp``) was run again
  with ngspice in a scratch folder, and its waveform for A_P falling at a
  slew of 100 ps into 24 fF (``arcs1-0.8.txt``) was measured with a few lines
  of NumPy. The figures below come from that run.
- The same comparison was run once more with the output thresholds of the
  Liberty moved from 50 % to 55 %, as a trial. That Liberty was not kept.

These runs were made on CML_BUF_X1 with its earlier 0.40 / 0.30 um trim, and
the figures below are theirs. With the 0.80 / 0.30 um trim, the signoff run of
``.ci/run`` gives 353.8 ps against the table's 293.7 ps for the same delay, and
804.6 ps against 594.5 ps for the same slew. The deck was not measured again.

What signoff does
-----------------

Signoff drives each input pair with a straight ramp between the stated
levels (0.90 V and 1.15 V at tt), A_P and A_N moving together in opposite
senses. The ramp lasts the table's slew over 0.6, so its 20 % to 80 % part is
the slew, exactly as the characteriser drives it. It then times each pin on
its own.

- An input is timed at the Liberty's input threshold of its stated levels.
  For a symmetric ramp that is also the instant the input pair crosses.
- An output is timed at the Liberty's output threshold of its own settled
  levels in that run, single-ended. Its slew is taken between 20 % and 80 %
  of those levels, also single-ended.

For the arc A_P to Y_P, falling, at slew 100 ps and load 24 fF at tt:

============================  ===========  =========  =========
Event                         Voltage (V)  Time (ps)  Delay (ps)
============================  ===========  =========  =========
A_P at 50 % of 0.90 to 1.15   1.0250       252.1
input pair crosses            1.0250       252.1
Y_P at 50 % of its levels     1.0083       590.4      338.3
output pair crosses           1.0232       547.8      295.7
============================  ===========  =========  =========

Y_P settles from 1.1909 V to 0.8257 V, so signoff times it at 1.0083 V,
15 mV below the voltage at which the pair crosses. Signoff reported 338.3 ps
against the table's 294.4 ps (the characteriser's crossing delay on a finer
time step), and failed the item. On the same waveform the single-ended 20 %
to 80 % slew of Y_P is 775.7 ps, where the differential slew is 599.5 ps
(table 601.3 ps).

Why no threshold fits
---------------------

The voltage at which the pair crosses is not a fixed share of a pin's own
swing. In the characteriser's runs it lies between 51 % and 61 % of the
single-ended swing across the 3 by 3 grid, at both corners, and higher at a
slow input edge. A single-ended output also settles with a different shape
from the differential one, because the rising side is an RC settle through
the load and the falling side is driven by the pair. So no library-wide
percentage makes a single-ended time equal the crossing time. The trial at
55 % passed the heavy-load delays but still failed the light-load delays by
up to 52.7 %, and every single-ended slew failed by about 20 %.

Energy is compared as the supply's energy less leakage and one full-rail
C VDD^2 for the load that the supply charges. The characteriser takes the
same term off, so that a timing tool, which adds half of C VDD^2 for each
switching pin, sums to the supply's energy. At its point (tt, slew 20 ps,
1 fF) signoff found -2.871 fJ against the Liberty's -2.873 fJ.

What stands in
--------------

The delay and slew items of ``arcs`` on CML_BUF_X1 stay open in
``signoff/pending`` under rows that start with ``tool:``. The bench
``crossing`` stands in for them. It is a plain ngspice deck that measures the
delay and slew of both edges at the pair's crossing with ``meas`` at one grid
point (20 ps, 6 fF), and its spec rows hold the Liberty within 1 % of it
(report "CML_BUF_X1 crossing check"). Capacitance, leakage and energy are judged by
signoff itself and need no stand-in.
