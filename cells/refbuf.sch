v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} -120 -260 0 0 0.4 0.4 {}
T {input stage, light load on the pad path} -140 -180 0 0 0.15 0.15 {}
C {sym/pfet.sym} -100 -60 0 0 {name=Np1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -80 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} -120 -60 0 0 {name=l4 lab=ref_in}
C {sym/nfet.sym} -100 60 0 0 {name=Nn1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -80 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -120 60 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} -80 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -80 90 0 0 {name=l8 lab=vss}
T {ref drives the PFD and the monitor path, so 4 fins} 60 -180 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 -60 0 0 {name=Np2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 120 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -60 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 120 -30 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 80 -60 0 0 {name=l12 lab=mid}
C {sym/nfet.sym} 100 60 0 0 {name=Nn2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 120 30 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 80 60 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 120 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 90 0 0 {name=l16 lab=vss}
T {ref_clk feeds the logic clock tree input, 2 fins} 260 -180 0 0 0.15 0.15 {}
C {sym/pfet.sym} 300 -60 0 0 {name=Np3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 -90 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l19 lab=ref_clk}
C {lab_pin.sym} 280 -60 0 0 {name=l20 lab=mid}
C {sym/nfet.sym} 300 60 0 0 {name=Nn3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=ref_clk}
C {lab_pin.sym} 280 60 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 320 60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 90 0 0 {name=l24 lab=vss}
T {wire load on each local net} 460 -180 0 0 0.15 0.15 {}
C {capa.sym} 480 0 0 0 {name=Cw1 value=\{cwire\} m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 480 30 0 0 {name=l26 lab=vss}
C {capa.sym} 560 0 0 0 {name=Cw2 value=\{cwire\} m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l27 lab=ref}
C {lab_pin.sym} 560 30 0 0 {name=l28 lab=vss}
C {capa.sym} 640 0 0 0 {name=Cw3 value=\{cwire\} m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l29 lab=ref_clk}
C {lab_pin.sym} 640 30 0 0 {name=l30 lab=vss}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=ref_in}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=ref}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=ref_clk}
C {iopin.sym} -200 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=vss}
