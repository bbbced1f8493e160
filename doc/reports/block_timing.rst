.. written by python -m elementcml.characterise.block_timing

Timing of the routed cml_block
==============================

This report is written by ``python -m elementcml.characterise.block_timing`` (``make
block-timing``). Its figures come from the OpenSTA run in ``build/block_timing/run`` and the two
threshold probes in ``build/block_timing/probe_project/run`` and
``build/block_timing/probe_both/run``, each with its script and its log ``sta.log``. The runs used
OpenSTA 3.1.0 (the ``sta`` command). Run the command again after ``make block`` or a change of
either Liberty.

Set-up
------

OpenSTA reads the kit's sg13g2_stdcell_typ_1p20V_25C.lib and the project's
``lib/elementcml_tt.lib``, the routed netlist ``build/block/6_final.v``, its constraints
``build/block/6_final.sdc`` and the OpenRCX parasitics ``build/block/6_final.spef``.
report_parasitic_annotation finds no driver that the SPEF leaves unannotated. The constraints time
every path from an input pin to an output pin against the virtual clock vclk of 2 ns. The script
sets the delay calculator dmp_ceff_elmore, which reduces each routed net to a pi model and looks the
driver's delay up at an effective capacitance (Ceff).

Worst path
----------

==================  =====  ====  ===============  ============  =============  ==========
Path                Start  End   Edge at the end  Arrival (ps)  Required (ps)  Slack (ps)
==================  =====  ====  ===============  ============  =============  ==========
worst of the block  A_N    YA_N  fall             1156.6        2000.0         843.4
CMOS                C      Z     fall             168.5         2000.0         1831.5
==================  =====  ====  ===============  ============  =============  ==========

The worst path of the block runs from A_N to YA_N and meets the 2 ns period with 843.4 ps of slack.
The CMOS path from C to Z through sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_1 arrives after 168.5
ps.

Limits
------

``report_check_types -max_slew -max_capacitance -max_fanout -violators`` lists no pin past a limit
of the Liberty.

Chain against the Liberty
-------------------------

Each path from A_P to YA_P and from A_N to YA_N passes the ten stages u_a0 to u_a9, and is reported
with ``report_checks -fields {slew cap input_pins net fanout} -digits 4``. For each stage the table
gives the input slew that OpenSTA reports at the CML_BUF_X1 input, the total capacitance of the
output net (the input pins of its fanout plus the SPEF's wire capacitance, from ``report_net -digits
6``), OpenSTA's Ceff and arc delay (from ``report_dcalc -digits 6``), and the delay of the Liberty's
cell_rise or cell_fall table at that input slew and load. The table value is interpolated
bilinearly, and extrapolated linearly from the end segments beyond the index, as OpenSTA does. The
difference is OpenSTA's delay less the table's. The hand sum adds the ten table values and takes
OpenSTA's input slew at each stage.

The stages of A_N to YA_N rise, the latest of the four paths, are:

=====  ========  ===============  =========  =========  ============  ============  ===============
Stage  Instance  Input slew (ps)  Load (fF)  Ceff (fF)  OpenSTA (ps)  Liberty (ps)  Difference (ps)
=====  ========  ===============  =========  =========  ============  ============  ===============
0      u_a0      100.4            6.73       6.72       109.00        109.18        -0.18
1      u_a1      218.2            7.45       7.43       126.66        126.86        -0.20
2      u_a2      294.3            5.52       5.52       112.77        112.82        -0.05
3      u_a3      304.8            9.38       9.37       154.28        154.37        -0.09
4      u_a4      371.1            5.81       5.81       122.58        122.63        -0.05
5      u_a5      350.0            4.56       4.55       105.69        105.72        -0.03
6      u_a6      328.9            4.07       4.07       98.50         98.52         -0.02
7      u_a7      312.2            4.71       4.71       104.83        104.87        -0.04
8      u_a8      307.4            3.98       3.98       96.09         96.11         -0.03
9      u_a9      297.9            6.21       6.21       120.71        120.79        -0.08
=====  ========  ===============  =========  =========  ============  ============  ===============

================  ============  =============  ======================  ==========  ====================  ==================  ==================
Path              Arrival (ps)  Hand sum (ps)  Arrival less hand (ps)  Wires (ps)  Gates less hand (ps)  Largest stage (ps)  Carried slews (ps)
================  ============  =============  ======================  ==========  ====================  ==================  ==================
A_P to YA_P rise  1104.6        1100.7         3.9                     4.4         -0.49                 u_a3 -0.15          1102.8
A_P to YA_P fall  1104.6        1100.7         3.9                     4.4         -0.51                 u_a3 -0.15          1102.8
A_N to YA_N rise  1156.6        1151.9         4.7                     5.5         -0.78                 u_a1 -0.20          1154.5
A_N to YA_N fall  1156.6        1151.9         4.7                     5.5         -0.75                 u_a1 -0.20          1154.5
================  ============  =============  ======================  ==========  ====================  ==================  ==================

The arrival less the hand sum is the delay of the 11 wires on the path, which OpenSTA computes from
the SPEF (4.4 to 5.5 ps, the arrival less OpenSTA's gate delays), and a change of -0.78 to -0.49 ps
in the gates, because OpenSTA looks each delay up at its Ceff, which lies up to 0.26 % below the
net's total capacitance.

Looked up at OpenSTA's Ceff instead, the tables give OpenSTA's arc delay within 0.006 ps on every
one of the 40 stages of the four paths. No stage lies outside the table index.

The last column of the totals carries each stage's slew from the previous stage's rise_transition or
fall_transition table at the total load, starting from the 100.0 ps input transition of the
constraints, and gives +2.1 to +2.6 ps against the hand sum. OpenSTA passes on the slew of the
driver waveform that it fits at Ceff, which differs from the table (at u_a3/Y_N on A_N to YA_N rise,
371.07 ps against 374.81 ps from the table at Ceff).

Thresholds
----------

The two Liberty files give these thresholds, which OpenSTA reads with the tables:

=============================  =================  ================================
Attribute                      elementcml_tt.lib  sg13g2_stdcell_typ_1p20V_25C.lib
=============================  =================  ================================
input_threshold_pct_rise       50                 50
input_threshold_pct_fall       50                 50
output_threshold_pct_rise      50                 50
output_threshold_pct_fall      50                 50
slew_lower_threshold_pct_rise  20                 20
slew_lower_threshold_pct_fall  20                 20
slew_upper_threshold_pct_rise  80                 80
slew_upper_threshold_pct_fall  80                 80
slew_derate_from_library       1                  1
=============================  =================  ================================

OpenSTA takes every cell delay and slew from the Liberty tables and simulates no circuit. The tables
of CML_BUF_X1 already hold the delay from the zero crossing of the input pair to that of the output
pair and the 20 to 80 % time of the differential swing, as the characteriser measured them, so the
50 % delay thresholds of the project's Liberty stand for the pair's crossing, and its slew
thresholds for 20 and 80 % of the differential swing. Both files give the same thresholds, so no
slew is scaled on this block. OpenSTA reads the thresholds in two places, as the probes below show.
It scales a slew where a net joins pins of two libraries, and it turns a table slew into a driver
waveform for Ceff and the wire delays.

Two probe runs show where OpenSTA reads the thresholds. Each reads copies of the two Liberty files,
with the slew thresholds of one or both moved to 10 and 90 % and the tables left as they are, and
reports A_P to YA_P rise with 6 digits. The main run's report of the same path with the same digits
is the reference.

=============  ============  ================  =====================  =====================  =================  ============
Run            Kit slew (%)  Project slew (%)  Slew at u_a0/A_P (ps)  Slew at u_a9/Y_P (ps)  Slew at YA_P (ps)  Arrival (ps)
=============  ============  ================  =====================  =====================  =================  ============
reference      20 to 80      20 to 80          100.36                 316.75                 316.75             1104.63
probe_project  20 to 80      10 to 90          134.09                 306.12                 229.59             1105.05
probe_both     10 to 90      10 to 90          100.57                 306.02                 306.02             1099.30
=============  ============  ================  =====================  =====================  =================  ============

Where a net joins a pin of one library to a pin of another, OpenSTA scales the slew by the ratio of
the two slew spans. With only the project's thresholds moved, the slew at u_a0/A_P is 1.336 times
that of the reference (the spans give 1.333), and the slew at the port YA_P is 0.750 times its
driver's, relative to the reference (the spans give 0.750). The block's ports therefore do not count
as the project's library. OpenSTA's source (thresholdLibrary in dcalc/DelayCalcBase.cc) gives them
the library read first, here the kit's.

With both libraries' thresholds moved, the slews at u_a0/A_P and YA_P change by factors of 1.002 and
1.000, so no slew is scaled. The arrival still moves by -5.33 ps, because the tables are unchanged
but the delay calculator reads the slew thresholds of the driving library when it fits the driver's
waveform to the table slew for Ceff and the wire delays (DmpAlg in OpenSTA's dcalc/DmpCeff.cc
divides the table slew by the span between the thresholds).
