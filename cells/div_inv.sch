v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=a}
C {devices/opin.sym} -300 -240 0 0 {name=p4 lab=y}
C {asap7/nfet.sym} 0 0 0 0 {name=Ninv_down model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: the ring node allows 2+2 fins} 40 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=Ninv_up model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {2 fins: the ring node allows 2+2 fins} 440 40 0 0 0.2 0.2 {}
T {Clock inverter} -300 -400 0 0 0.3 0.3 {}
