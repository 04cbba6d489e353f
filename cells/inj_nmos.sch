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
C {asap7/nfet.sym} 0 0 0 0 {name=Ninject model=nmos_slvt l=20n nfin=24}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=node}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {24 fins: Dtau1 above 38 ps at every corner, and 96 fins only lift b from 0.60 to 0.75 while loading p1 more} -60 50 0 0 0.2 0.2 {}
