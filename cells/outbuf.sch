v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7/pfet.sym} 0 -40 0 0 {name=Np1 model=pmos_lvt l=20n nfin=3}
C {asap7/nfet.sym} 0 40 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l4 lab=stage1}
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 lab=stage1}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 40 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 70 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 300 -40 0 0 {name=Np2 model=pmos_lvt l=20n nfin=20}
C {asap7/nfet.sym} 300 40 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l11 lab=stage1}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l12 lab=stage2}
C {devices/lab_pin.sym} 320 10 0 0 {name=l13 lab=stage2}
C {devices/lab_pin.sym} 280 40 0 0 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 320 40 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 70 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 600 -40 0 0 {name=Np3 model=pmos_lvt l=20n nfin=80}
C {asap7/nfet.sym} 600 40 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l19 lab=stage2}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l20 lab=out}
C {devices/lab_pin.sym} 620 10 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 580 40 0 0 {name=l22 lab=stage2}
C {devices/lab_pin.sym} 620 40 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 70 0 0 {name=l24 lab=vss}
C {asap7/cwire.sym} 150 200 0 0 {name=Cw1}
C {devices/lab_pin.sym} 150 170 0 0 {name=l25 lab=stage1}
C {devices/lab_pin.sym} 150 230 0 0 {name=l26 lab=vss}
C {asap7/cwire.sym} 450 200 0 0 {name=Cw2}
C {devices/lab_pin.sym} 450 170 0 0 {name=l27 lab=stage2}
C {devices/lab_pin.sym} 450 230 0 0 {name=l28 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -40 0 0 {name=p4 lab=out}
T {3 fins: threshold near 0.32 V, the middle of the headed ring swing} 40 -110 0 0 0.2 0.2 {}
T {4 fins: the most p3 may carry} 40 90 0 0 0.2 0.2 {}
T {20 fins: centres the far-end duty cycle} 340 -110 0 0 0.2 0.2 {}
T {16 fins: fan-out 4} 340 90 0 0 0.2 0.2 {}
T {80 fins: weaker PMOS, balances the far-end rise} 640 -110 0 0 0.2 0.2 {}
T {64 fins: fan-out 4, far-end fall 15 ps at ss} 640 90 0 0 0.2 0.2 {}
