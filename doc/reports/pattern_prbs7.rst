PRBS7 on CML_BUF_X1
===================

This report is written by ``make release-data`` on the netlist ``build/extracted/CML_BUF_X1.spice``.
Run it again after you change the cell, the fixture or the bench.

Testbench
---------

The bench is signoff's ``pattern`` bench with PRBS7 (x^7 + x^6 + 1, 127 bits) in place of its de
Bruijn sequence. A CML_BUF_X1 drives four CML_BUF_X1 loads, biased by ``benches/fixture.sp`` on a
supply of its own. The input is driven from ideal sources at the weakest legal levels with 30 ps
edges, after a lead-in of the last 7 bits of the sequence. The runner includes the kit's models by
corner (mos, res and temperature).

The delay of every edge is taken from the input pair's zero crossing to the output pair's zero
crossing, and the data-dependent jitter (DDJ) is its peak-to-peak spread. The levels are read at the
end of every bit, where the next input edge starts, and are given in mV below VDD.

Results
-------

The limits are those of the spec rows of the de Bruijn bench (ddj_ps at most 10, high0_mv at least
300, low1_mv at most 50).

======  ===========  ============  ==============  =============  ==================================
Corner  Rate (Gb/s)  DDJ (ps)      Highest 0 (mV)  Lowest 1 (mV)  Run
======  ===========  ============  ==============  =============  ==================================
tt      1            1.21 (meets)  367.83 (meets)  7.70 (meets)   ``build/release-data/prbs7_1g_tt``
ss      1            1.45 (meets)  383.32 (meets)  14.39 (meets)  ``build/release-data/prbs7_1g_ss``
tt      2            15.44 (miss)  314.83 (meets)  19.59 (meets)  ``build/release-data/prbs7_2g_tt``
ss      2            19.22 (miss)  327.45 (meets)  35.48 (meets)  ``build/release-data/prbs7_2g_ss``
======  ===========  ============  ==============  =============  ==================================

The DDJ holds both the spread of each edge over the sequence and the offset between rising and
falling edges (A_P rising or falling), which the table separates.

======  ===========  =================  ==================
Corner  Rate (Gb/s)  Rising edges (ps)  Falling edges (ps)
======  ===========  =================  ==================
tt      1            124.64 to 125.85   124.63 to 125.84
ss      1            135.41 to 136.86   135.41 to 136.86
tt      2            110.40 to 125.84   110.40 to 125.85
ss      2            117.65 to 136.86   117.65 to 136.86
======  ===========  =================  ==================

Each run folder keeps ``pattern.txt`` (the waveforms) and ``eye.csv`` (the differential output of
every bit over two unit intervals), from which the datasheet's eye diagrams are drawn.
