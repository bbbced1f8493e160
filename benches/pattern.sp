CML_BUF_X1 pattern into FO4, de Bruijn order 5, written by `python -m elementcml.characterise.pattern deck`

* supplies
Vsupply vdd 0 {vdd}
Vbias_supply bias_vdd 0 {vdd}

* ideal CML_BIAS on its own supply
Xbias vbn vbp vbpt bias_vdd 0 BIAS_FIXTURE

* weakest legal input levels, 30 ps edges, 37 bits of 1000 ps, the first 5 a lead-in
Va_p a_p 0 pwl(0 {vdd-0.05} 5000p {vdd-0.05} 5030p {vdd-0.3} 10000p {vdd-0.3} 10030p {vdd-0.05}
+ 11000p {vdd-0.05} 11030p {vdd-0.3} 14000p {vdd-0.3} 14030p {vdd-0.05} 16000p {vdd-0.05}
+ 16030p {vdd-0.3} 18000p {vdd-0.3} 18030p {vdd-0.05} 19000p {vdd-0.05} 19030p {vdd-0.3}
+ 20000p {vdd-0.3} 20030p {vdd-0.05} 21000p {vdd-0.05} 21030p {vdd-0.3} 23000p {vdd-0.3}
+ 23030p {vdd-0.05} 26000p {vdd-0.05} 26030p {vdd-0.3} 27000p {vdd-0.3} 27030p {vdd-0.05}
+ 28000p {vdd-0.05} 28030p {vdd-0.3} 29000p {vdd-0.3} 29030p {vdd-0.05} 31000p {vdd-0.05}
+ 31030p {vdd-0.3} 32000p {vdd-0.3} 32030p {vdd-0.05})
Va_n a_n 0 pwl(0 {vdd-0.3} 5000p {vdd-0.3} 5030p {vdd-0.05} 10000p {vdd-0.05} 10030p {vdd-0.3}
+ 11000p {vdd-0.3} 11030p {vdd-0.05} 14000p {vdd-0.05} 14030p {vdd-0.3} 16000p {vdd-0.3}
+ 16030p {vdd-0.05} 18000p {vdd-0.05} 18030p {vdd-0.3} 19000p {vdd-0.3} 19030p {vdd-0.05}
+ 20000p {vdd-0.05} 20030p {vdd-0.3} 21000p {vdd-0.3} 21030p {vdd-0.05} 23000p {vdd-0.05}
+ 23030p {vdd-0.3} 26000p {vdd-0.3} 26030p {vdd-0.05} 27000p {vdd-0.05} 27030p {vdd-0.3}
+ 28000p {vdd-0.3} 28030p {vdd-0.05} 29000p {vdd-0.05} 29030p {vdd-0.3} 31000p {vdd-0.3}
+ 31030p {vdd-0.05} 32000p {vdd-0.05} 32030p {vdd-0.3})

* driver into FO4
Xdriver a_p a_n y_p y_n vbn vbp vbpt vdd 0 CML_BUF_X1
Xload1 y_p y_n load1_p load1_n vbn vbp vbpt vdd 0 CML_BUF_X1
Xload2 y_p y_n load2_p load2_n vbn vbp vbpt vdd 0 CML_BUF_X1
Xload3 y_p y_n load3_p load3_n vbn vbp vbpt vdd 0 CML_BUF_X1
Xload4 y_p y_n load4_p load4_n vbn vbp vbpt vdd 0 CML_BUF_X1

.control
set wr_singlescale
set wr_vecnames
tran 1p 37100p 0 2p
wrdata pattern.txt v(vdd) v(a_p) v(a_n) v(y_p) v(y_n) v(vbn) v(vbp)
.endc

.end
