* Programmable divider, ratios 8 to 31
.subckt divider clk n0 n1 n2 n3 n4 div_clk vdd vss
Xlogic clk n4 m4 m1_b clk1 mod3 mod3_b div_clk vdd vss div_logic
Xcell1 clk1 n0 m2 m2_b f1 m1 m1_b vdd vss tspc23
Xcell2 f1 n1 m3 m3_b f2 m2 m2_b vdd vss tspc23
Xcell3 f2 n2 mod3 mod3_b f3 m3 m3_b vdd vss tspc23
* Cell 4 ends the chain, so its modulus input is held active
Xcell4 f3 n3 vdd vss f4 m4 m4_b vdd vss tspc23
.ends
