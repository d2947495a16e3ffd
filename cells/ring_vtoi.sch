v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring V-to-I} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=vc}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=vbp}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vbn}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=Nin model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vc}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {16 fins: slvt keeps gain at vc = 0.15 V} -40 50 0 0 0.15 0.15 {}
C {res.sym} 260 0 0 0 {name=Ra value=\{3k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=sa}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=vss}
T {degeneration, sets the tuning current} 220 50 0 0 0.15 0.15 {}
C {res.sym} 520 0 0 0 {name=R0 value=\{3.45k*res_scale\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=vss}
T {floor current, 3.45k keeps band 0 under 2.5 GHz at ff, 125 C and 0.735 V} 480 50 0 0 0.15 0.15 {}
C {sym/pfet.sym} 780 0 0 0 {name=Npd model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 800 30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=vdd}
T {16 fins: low Vsg leaves the input drain headroom} 740 50 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Npm model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1060 30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=vdd}
T {16 fins: copies the diode current to vbn} 1000 50 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1300 0 0 0 {name=Nnd model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1320 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=vss}
T {16 fins: diode for the footers} 1260 50 0 0 0.15 0.15 {}
C {capa.sym} 1560 0 0 0 {name=Cdp value=\{100f*cap_scale\} m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1560 30 0 0 {name=l22 lab=vbp}
T {filters ring kickback on vbp} 1520 50 0 0 0.15 0.15 {}
C {capa.sym} 1820 0 0 0 {name=Cdn value=\{100f*cap_scale\} m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l24 lab=vss}
T {filters ring kickback on vbn} 1780 50 0 0 0.15 0.15 {}
T {wire load on each driven net} 0 180 0 0 0.15 0.15 {}
C {capa.sym} 0 240 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 210 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 0 270 0 0 {name=l26 lab=vss}
C {capa.sym} 260 240 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 260 210 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 260 270 0 0 {name=l28 lab=vss}
C {capa.sym} 520 240 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 520 210 0 0 {name=l29 lab=sa}
C {lab_pin.sym} 520 270 0 0 {name=l30 lab=vss}
