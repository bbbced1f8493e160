Pattern hand check on ideal resistor loads
==========================================

This report is written by ``python -m elementcml.characterise.pattern_hand_check``. The figures in
it come from its ngspice runs in ``build/pattern_hand_check``.

The driver is the CML_BUF_X1 schematic with its loads replaced by ideal 16 kOhm resistors. It drives
four CML_BUF_X1 schematic loads on the bias fixture, at tt (mos_tt, res_typ, VDD 1.20 V, 25 C), from
the weakest legal input levels with 30 ps edges. Runs of 8 bits alternate with a single 1 and a
single 0.

An output with one time constant tau that starts a bit from where a long run left it crosses tau ln
2 after the edge. After a single bit it starts short of the far level by e^(-UI/tau) of the swing,
so it crosses earlier by -tau ln(1 - e^(-UI/tau)). tau is fitted to the differential output after
the first step, while between 50% and 5% of the step is left. The measured advance is the crossing
delay after the long run less the crossing delay after the single bit, for the edge of the same
direction.

Result
------

=======  ========  =========================  =====================  ================  ==================
UI (ps)  tau (ps)  Edge after the single bit  Measured advance (ps)  Hand figure (ps)  Measured over hand
=======  ========  =========================  =====================  ================  ==================
1000     133.9     falling                    0.0064                 0.0763            0.08
1000     133.9     rising                     0.0064                 0.0763            0.08
250      133.9     falling                    18.3576                22.4687           0.82
250      133.9     rising                     18.3579                22.4687           0.82
=======  ========  =========================  =====================  ================  ==================

At 1 Gb/s both figures are far below a picosecond. The hand figure there goes with e^(-UI/tau), so
it rests on how the output settles in its last fraction of a millivolt, where one time constant no
longer describes it. The table gives the share of the first step that is left one unit interval
after its input edge starts, measured and by the fitted tau (a negative share is an overshoot). The
shorter unit interval compares the formula where it is well conditioned.

=======  ====================  ===========
UI (ps)  Share left, measured  e^(-UI/tau)
=======  ====================  ===========
1000     9.46e-06              5.70e-04
250      1.87e-01              1.55e-01
=======  ====================  ===========
