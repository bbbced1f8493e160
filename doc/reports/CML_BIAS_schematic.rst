CML_BIAS schematic at the bias corners
======================================

This report is written by ``python -m elementcml.characterise.bias_corners`` from its ngspice runs of ``cells/CML_BIAS.cdl``
in ``build/bias_corners``. Run the command again after you change the cell.

Each run feeds IREF = 25 uA into CML_BIAS alone and takes its operating point. The replica error
is the replica output ROUT less the reference REF. The NMOS and PMOS margins are the V_DS of the
OTA's output devices (MN10 pulling VBP down, MP5 pulling it up) less the model's V_DSsat, so they
give how far VBP sits inside the OTA's output range. Trim is the current of the replica's PMOS
trim MP1, and Current is what CML_BIAS draws from VDD besides IREF.

Corners
-------

=============  ======  =========  =======  ===============  =========================
Corner         MOS     Resistors  VDD (V)  Temperature (C)  Why
=============  ======  =========  =======  ===============  =========================
tt             mos_tt  res_typ    1.2      25               signed-off typical corner
ss             mos_ss  res_wcs    1.08     125              signed-off slow corner
ss 25 C        mos_ss  res_wcs    1.08     25               slow corner cooled
ss -40 C       mos_ss  res_wcs    1.08     -40              trim carries the most
res_bcs 125 C  mos_tt  res_bcs    1.2      125              trim carries the least
=============  ======  =========  =======  ===============  =========================

Operating points
----------------

=============  =======  =======  ==================  ================  ================  =========  =======  ========  ============
Corner         VDD (V)  VBP (V)  Replica error (mV)  NMOS margin (mV)  PMOS margin (mV)  Trim (uA)  VBN (V)  VBPT (V)  Current (uA)
=============  =======  =======  ==================  ================  ================  =========  =======  ========  ============
tt             1.2      0.522    +2.12               325               491               9.82       0.512    0.330     82.9
ss             1.08     0.424    -0.12               168               431               7.36       0.574    0.190     75.6
ss 25 C        1.08     0.334    -2.38               138               563               10.90      0.561    0.187     77.5
ss -40 C       1.08     0.312    -2.88               151               615               12.60      0.556    0.207     78.1
res_bcs 125 C  1.2      0.752    +7.32               493               217               2.12       0.524    0.307     82.8
=============  =======  =======  ==================  ================  ================  =========  =======  ========  ============
