* Divider delay at the top output frequency

* supplies and the clock through its source impedance and a buffer
.options method=trap
Vdd vdd 0 @VDD@
Vss vss 0 0
Vclk clk_src 0 PULSE(0 @VDD@ 50p 15p 15p @HIGH@ @PERIOD@)
Rclk clk_src clk_in 1k
Nip clk clk_in vdd vdd pmos_rvt l=20n nfin=4
Nin clk clk_in vss vss nmos_rvt l=20n nfin=4
Cclk clk vss {cwire}

* divide by N into a detector-sized load
Vn0 n0 0 @N0@
Vn1 n1 0 @N1@
Vn2 n2 0 @N2@
Vn3 n3 0 @N3@
Vn4 n4 0 @N4@
Xdiv clk n0 n1 n2 n3 n4 div_clk vdd vss divider
Nfp fbl div_clk vdd vdd pmos_rvt l=20n nfin=4
Nfn fbl div_clk vss vss nmos_rvt l=20n nfin=4
Cfl fbl vss {cwire}

.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata divider.dat v(clk) v(div_clk)
.endc
