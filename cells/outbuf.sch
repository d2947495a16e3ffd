v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -200 -420 0 0 0.4 0.4 {}
T {2 fins: light load on the ring tap} -60 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 0 0 0 {name=NPo1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: light load on the ring tap} 240 -110 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 0 0 0 {name=NNo1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=o1}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {5 fins: taper about 2.5} 540 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 0 0 0 {name=NPo2 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=o2}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=o1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {5 fins: taper about 2.5} 840 -110 0 0 0.15 0.15 {}
C {sym/nfet.sym} 900 0 0 0 {name=NNo2 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=o2}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {12 fins: taper about 2.5} 1140 -110 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 0 0 0 {name=NPo3 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=o3}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=o2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {12 fins: taper about 2.5} 1440 -110 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1500 0 0 0 {name=NNo3 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=o3}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=o2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {28 fins: drives the 20 fF spine} -60 190 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 300 0 0 {name=NPo4 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=o3}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {28 fins: drives the 20 fF spine} 240 190 0 0 0.15 0.15 {}
C {sym/nfet.sym} 300 300 0 0 {name=NNo4 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=out}
C {lab_pin.sym} 320 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l31 lab=o3}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
T {wire load on each driven net} -60 610 0 0 0.15 0.15 {}
C {capa.sym} 0 700 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 0 670 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 0 730 0 0 {name=l34 lab=vss}
C {capa.sym} 100 700 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 100 670 0 0 {name=l35 lab=o2}
C {lab_pin.sym} 100 730 0 0 {name=l36 lab=vss}
C {capa.sym} 200 700 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 200 670 0 0 {name=l37 lab=o3}
C {lab_pin.sym} 200 730 0 0 {name=l38 lab=vss}
C {capa.sym} 300 700 0 0 {name=Cw4 value=\{cwire\} m=1}
C {lab_pin.sym} 300 670 0 0 {name=l39 lab=out}
C {lab_pin.sym} 300 730 0 0 {name=l40 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=vss}
