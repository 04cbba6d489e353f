v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=node}
C {asap7/nfet.sym} 0 100 0 0 {name=Ninject model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=node}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {12 fins: half of inj_nmos, because four of them load the ring and each 24-fin drain would cost 0.4 % of fmax at ss 105 C} -60 150 0 0 0.2 0.2 {}
