v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=vring}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: drives only the header gate} 90 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {2 fins: as N1} 90 90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=vring}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
T {32 fins: twice a ring PMOS, so vring sits about 70 mV below vdd at 4 GHz} 390 -10 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 600 50 0 0 {name=Cw1}
C {devices/lab_pin.sym} 600 20 0 0 {name=l13 lab=enb}
C {devices/lab_pin.sym} 600 80 0 0 {name=l14 lab=vss}
