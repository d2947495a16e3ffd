v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -200 -420 0 0 0.4 0.4 {}
C {res.sym} 0 200 0 0 {name=R1 value=\{5k*res_scale\} m=1}
T {zero resistor} -40 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=vz}
C {capa.sym} 160 200 0 0 {name=C1 value=\{17p*cap_scale\} m=1}
T {integrating capacitor} 120 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 170 0 0 {name=l3 lab=vz}
C {lab_pin.sym} 160 230 0 0 {name=l4 lab=vss}
C {capa.sym} 320 200 0 0 {name=C2 value=\{0.57p*cap_scale\} m=1}
T {ripple capacitor} 280 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 320 230 0 0 {name=l6 lab=vss}
C {capa.sym} 480 200 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 480 170 0 0 {name=l7 lab=vz}
C {lab_pin.sym} 480 230 0 0 {name=l8 lab=vss}
T {wire load on every driven net} -200 -380 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
