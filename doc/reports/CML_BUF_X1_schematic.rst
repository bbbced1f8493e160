CML_BUF_X1 schematic levels
===========================

This report is written by ``python -m elementcml.characterise.schematic``. The figures in it come from that
command's ngspice runs of ``benches/CML_BUF_X1_schematic.sp`` in ``build/schematic/tt`` and
``build/schematic/ss``. Run the command again to refresh it after you change the cell or the deck.

Testbench
---------

The buffer netlist is ``cells/CML_BUF_X1.cdl``. The runner copies it into each run folder with
its M instances renamed to X instances, because the kit's MOS models are subcircuits.
Ideal sources stand for CML_BIAS. VBN is set by 25 uA into a diode-connected NMOS of the tail's size.
VBP is set by a replica half buffer (one pair device with its gate at VDD - 0.05 V, one load and one
tail on VBN) whose load gate is driven by an ideal high-gain loop, so the replica output sits at
VDD - I_SS R. VBPT is not used by this cell and is tied to 0 V.

The n-type inputs are driven at the weakest legal levels. For A = 1, A_P is at VDD - 0.05 V and A_N
at VDD - 0.30 V, and for A = 0 the two are swapped. The differential swing is taken with full inputs
(VDD and VDD - 0.40 V) as 2 (Y_P - Y_N).

Devices
-------

======  ====  ============  ======  ======  =======
Device  Role  Model         W (um)  L (um)  Fingers
======  ====  ============  ======  ======  =======
MN1     pair  sg13_lv_nmos  1.92    0.13    2
MN2     pair  sg13_lv_nmos  1.92    0.13    2
MP1     load  sg13_lv_pmos  1.24    0.30    1
MP2     load  sg13_lv_pmos  1.24    0.30    1
MN3     tail  sg13_lv_nmos  3.84    2.00    4
======  ====  ============  ======  ======  =======

Corners
-------

I_SS R is the drop that the replica loop holds across the load. At ss it is 10 % above tt,
because rppd at res_wcs is about 10 % above its typical sheet resistance.

======  ======  =======  ===============  ==========  ========
Corner  Models  VDD (V)  Temperature (C)  I_SS R (V)  R (kOhm)
======  ======  =======  ===============  ==========  ========
tt      mos_tt  1.20     25               0.40        16.0
ss      mos_ss  1.08     125              0.44        17.6
======  ======  =======  ===============  ==========  ========

Bias
----

Replica error is the replica output less VDD - I_SS R. Tail and supply currents are those of the
buffer at A = 1 with the weakest inputs.

======  =======  =======  ===========  ==================  =========  ===========
Corner  VBN (V)  VBP (V)  Replica (V)  Replica error (mV)  Tail (uA)  Supply (uA)
======  =======  =======  ===========  ==================  =========  ===========
tt      0.5118   0.4269   0.7999       -0.15               24.97      24.97
ss      0.5742   0.2718   0.6397       -0.31               24.13      24.13
======  =======  =======  ===========  ==================  =========  ===========

Levels
------

An output 0 must be at most VDD - 0.30 V and an output 1 at least
VDD - 0.05 V (the stated levels). A positive margin passes.

======  =====  ======  =====  =========  =========  ===========  ======
Corner  Input  Output  Logic  Level (V)  Limit (V)  Margin (mV)  Result
======  =====  ======  =====  =========  =========  ===========  ======
tt      A=1    Y_P     1      1.1977     >= 1.1500  +47.7        pass
tt      A=1    Y_N     0      0.8295     <= 0.9000  +70.5        pass
tt      A=0    Y_P     0      0.8295     <= 0.9000  +70.5        pass
tt      A=0    Y_N     1      1.1977     >= 1.1500  +47.7        pass
ss      A=1    Y_P     1      1.0748     >= 1.0300  +44.8        pass
ss      A=1    Y_N     0      0.6967     <= 0.7800  +83.3        pass
ss      A=0    Y_P     0      0.6967     <= 0.7800  +83.3        pass
ss      A=0    Y_N     1      1.0748     >= 1.0300  +44.8        pass
======  =====  ======  =====  =========  =========  ===========  ======

The worst levels at each corner are the highest 0 and the lowest 1 of both outputs and both inputs.

======  =============  ===========  ============  ===========  ===============
Corner  Highest 0 (V)  Margin (mV)  Lowest 1 (V)  Margin (mV)  Full swing (mV)
======  =============  ===========  ============  ===========  ===============
tt      0.8295         +70.5        1.1977        +47.7        839.8
ss      0.6967         +83.3        1.0748        +44.8        925.8
======  =============  ===========  ============  ===========  ===============

Swing against eq. 1
-------------------

Eq. 1 of "A Novel Very Low Voltage Topology to implement MCML XOR Gates" (section II.A) gives the
differential swing of a conventional MCML gate as V_SWING = 2 I_SS R_P. The table sets it beside the
schematic's differential swing at tt.

===================================  =============
Quantity                             Value
===================================  =============
eq. 1 by hand (2 x 25 uA x 16 kOhm)  800.0 mV
schematic at tt, full inputs         839.8 mV
schematic over eq. 1                 1.050
locked window at tt                  720 to 880 mV
result                               pass
===================================  =============
