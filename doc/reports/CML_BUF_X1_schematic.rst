CML_BUF_X1 schematic levels
===========================

This report is written by ``python -m elementcml.characterise.schematic``. The figures in it come from that
command's ngspice runs of ``benches/CML_BUF_X1_schematic.sp`` in ``build/schematic/tt`` and
``build/schematic/ss``. Run the command again to refresh it after you change the cell or the deck.

Testbench
---------

The buffer netlist is ``cells/CML_BUF_X1.cdl``. The runner copies it into each run folder with
its M instances renamed to X instances, because the kit's MOS models are subcircuits.
The bias fixture ``benches/fixture.sp`` stands for CML_BIAS on a supply of its own. VBN is set by
25 uA into a diode-connected NMOS of the tail's size. VBP is set by a replica half buffer (one pair
device with its gate at VDD - 0.05 V, one load and one tail on VBN) whose PMOS gate is driven by an
ideal high-gain loop, so the replica output sits at the reference VDD - I_SS R. The reference is a
16 kOhm rppd resistor (at res_typ and 25 C) over a copy of the replica's pair device and tail. VBPT
is not used by this cell and is held at VDD.

The n-type inputs are driven at the weakest legal levels. For A = 1, A_P is at VDD - 0.05 V and A_N
at VDD - 0.30 V, and for A = 0 the two are swapped. The differential swing is taken with full inputs
(VDD and VDD - 0.40 V) as 2 (Y_P - Y_N).

Devices
-------

======  ====  ============  ======  ======  =======
Device  Role  Model         W (um)  L (um)  Fingers
======  ====  ============  ======  ======  =======
MN1     pair  sg13_lv_nmos  1.00    0.13    2
MN2     pair  sg13_lv_nmos  1.00    0.13    2
XR1     load  rhigh         0.50    3.95    1
XR2     load  rhigh         0.50    3.95    1
XR3     load  rhigh         0.50    3.95    1
XR4     load  rhigh         0.50    3.95    1
MP1     load  sg13_lv_pmos  0.80    0.30    1
MP2     load  sg13_lv_pmos  0.80    0.30    1
MN3     tail  sg13_lv_nmos  3.84    2.00    4
======  ====  ============  ======  ======  =======

Corners
-------

The reference drop is I_SS R across the rppd resistor, which the replica loop holds across the
load. It follows the resistor corner and the temperature.

======  ===============  =======  ===============  ==================
Corner  Models           VDD (V)  Temperature (C)  Reference drop (V)
======  ===============  =======  ===============  ==================
tt      mos_tt, res_typ  1.20     25               0.3939
ss      mos_ss, res_wcs  1.08     125              0.4206
======  ===============  =======  ===============  ==================

Bias
----

Replica error is the replica output less the reference. Tail and supply currents are those of the
buffer at A = 1 with the weakest inputs.

======  =======  =======  =============  ===========  ==================  =========  ===========
Corner  VBN (V)  VBP (V)  Reference (V)  Replica (V)  Replica error (mV)  Tail (uA)  Supply (uA)
======  =======  =======  =============  ===========  ==================  =========  ===========
tt      0.5118   0.5245   0.8061         0.8060       -0.06               24.65      24.65
ss      0.5742   0.4270   0.6594         0.6593       -0.11               23.55      23.55
======  =======  =======  =============  ===========  ==================  =========  ===========

Levels
------

An output 0 must be at most VDD - 0.30 V and an output 1 at least
VDD - 0.05 V (the stated levels). A positive margin passes.

======  =====  ======  =====  =========  =========  ===========  ======
Corner  Input  Output  Logic  Level (V)  Limit (V)  Margin (mV)  Result
======  =====  ======  =====  =========  =========  ===========  ======
tt      A=1    Y_P     1      1.1923     >= 1.1500  +42.3        pass
tt      A=1    Y_N     0      0.8263     <= 0.9000  +73.7        pass
tt      A=0    Y_P     0      0.8263     <= 0.9000  +73.7        pass
tt      A=0    Y_N     1      1.1923     >= 1.1500  +42.3        pass
ss      A=1    Y_P     1      1.0656     >= 1.0300  +35.6        pass
ss      A=1    Y_N     0      0.6895     <= 0.7800  +90.5        pass
ss      A=0    Y_P     0      0.6895     <= 0.7800  +90.5        pass
ss      A=0    Y_N     1      1.0656     >= 1.0300  +35.6        pass
======  =====  ======  =====  =========  =========  ===========  ======

The worst levels at each corner are the highest 0 and the lowest 1 of both outputs and both inputs.

======  =============  ===========  ============  ===========  ===============
Corner  Highest 0 (V)  Margin (mV)  Lowest 1 (V)  Margin (mV)  Full swing (mV)
======  =============  ===========  ============  ===========  ===============
tt      0.8263         +73.7        1.1923        +42.3        797.3
ss      0.6895         +90.5        1.0656        +35.6        857.2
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
schematic at tt, full inputs         797.3 mV
schematic over eq. 1                 0.997
locked window at tt                  720 to 880 mV
result                               pass
===================================  =============

Load at the low level
---------------------

With full inputs Y_N is low and its load carries the supply current. The large-signal resistance
is the load's drop over that current. The incremental resistance is the rise of Y_N when a second
buffer, alike in every other way, has 0.5 uA fed into Y_N past its load.

======  ===================  ==================  =============================
Corner  Large-signal (kOhm)  Incremental (kOhm)  Incremental over large-signal
======  ===================  ==================  =============================
tt      16.06                24.23               1.51
ss      17.99                24.22               1.35
======  ===================  ==================  =============================
