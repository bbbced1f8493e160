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
worst of the block  A_N    YA_N  fall             1086.5        2000.0         913.5
CMOS                C      Z     fall             168.5         2000.0         1831.5
==================  =====  ====  ===============  ============  =============  ==========

The worst path of the block runs from A_N to YA_N and meets the 2 ns period with 913.5 ps of slack.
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
0      u_a0      100.4            6.73       6.71       103.76        103.94        -0.18
1      u_a1      209.0            7.45       7.43       119.85        120.06        -0.21
2      u_a2      282.7            5.52       5.52       105.53        105.59        -0.06
3      u_a3      293.4            9.38       9.37       146.58        146.68        -0.10
4      u_a4      360.2            5.81       5.81       114.82        114.88        -0.06
5      u_a5      340.9            4.56       4.55       98.44         98.47         -0.03
6      u_a6      320.2            4.07       4.07       91.50         91.53         -0.03
7      u_a7      303.3            4.71       4.71       97.82         97.86         -0.03
8      u_a8      298.1            3.98       3.98       89.21         89.24         -0.03
9      u_a9      288.1            6.21       6.21       113.49        113.58        -0.08
=====  ========  ===============  =========  =========  ============  ============  ===============

================  ============  =============  ======================  ==========  ====================  ==================  ==================
Path              Arrival (ps)  Hand sum (ps)  Arrival less hand (ps)  Wires (ps)  Gates less hand (ps)  Largest stage (ps)  Carried slews (ps)
================  ============  =============  ======================  ==========  ====================  ==================  ==================
A_P to YA_P rise  1035.6        1031.7         3.9                     4.4         -0.49                 u_a3 -0.15          1033.8
A_P to YA_P fall  1035.6        1031.7         3.9                     4.4         -0.51                 u_a3 -0.16          1033.8
A_N to YA_N rise  1086.5        1081.8         4.7                     5.5         -0.81                 u_a1 -0.21          1084.4
A_N to YA_N fall  1086.5        1081.8         4.7                     5.5         -0.78                 u_a1 -0.21          1084.4
================  ============  =============  ======================  ==========  ====================  ==================  ==================

The arrival less the hand sum is the delay of the 11 wires on the path, which OpenSTA computes from
the SPEF (4.4 to 5.5 ps, the arrival less OpenSTA's gate delays), and a change of -0.81 to -0.49 ps
in the gates, because OpenSTA looks each delay up at its Ceff, which lies up to 0.27 % below the
net's total capacitance.

Looked up at OpenSTA's Ceff instead, the tables give OpenSTA's arc delay within 0.006 ps on every
one of the 40 stages of the four paths. No stage lies outside the table index.

The last column of the totals carries each stage's slew from the previous stage's rise_transition or
fall_transition table at the total load, starting from the 100.0 ps input transition of the
constraints, and gives +2.0 to +2.6 ps against the hand sum. OpenSTA passes on the slew of the
driver waveform that it fits at Ceff, which differs from the table (at u_a3/Y_N on A_N to YA_N rise,
360.18 ps against 364.01 ps from the table at Ceff).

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
reference      20 to 80      20 to 80          100.36                 306.07                 306.07             1035.64
probe_project  20 to 80      10 to 90          134.09                 295.33                 221.50             1036.44
probe_both     10 to 90      10 to 90          100.57                 295.18                 295.18             1030.94
=============  ============  ================  =====================  =====================  =================  ============

Where a net joins a pin of one library to a pin of another, OpenSTA scales the slew by the ratio of
the two slew spans. With only the project's thresholds moved, the slew at u_a0/A_P is 1.336 times
that of the reference (the spans give 1.333), and the slew at the port YA_P is 0.750 times its
driver's, relative to the reference (the spans give 0.750). The block's ports therefore do not count
as the project's library. OpenSTA's source (thresholdLibrary in dcalc/DelayCalcBase.cc) gives them
the library read first, here the kit's.

With both libraries' thresholds moved, the slews at u_a0/A_P and YA_P change by factors of 1.002 and
1.000, so no slew is scaled. The arrival still moves by -4.70 ps, because the tables are unchanged
but the delay calculator reads the slew thresholds of the driving library when it fits the driver's
waveform to the table slew for Ceff and the wire delays (DmpAlg in OpenSTA's dcalc/DmpCeff.cc
divides the table slew by the span between the thresholds).
