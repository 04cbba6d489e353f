v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vring}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=c5}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=c4}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=c3}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=c1}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=c0}
C {devices/ipin.sym} -400 -200 0 0 {name=p10 lab=in}
C {devices/opin.sym} -400 -180 0 0 {name=p11 lab=out}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vring}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vring}
T {16 fins: sets the ring current, matched to N2} 90 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {16 fins: same as N1 for a symmetric node} 90 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 250 0 0 {name=N3 model=nmos_lvt l=20n nfin=93}
C {devices/lab_pin.sym} 20 220 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 20 280 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 lab=vss}
T {93 fins gate load: caps the top band near 6.5 GHz with a load that tracks the corner} 90 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 350 0 0 {name=N4 model=pmos_lvt l=20n nfin=93}
C {devices/lab_pin.sym} 20 320 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 350 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 20 380 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l16 lab=vdd}
T {93 fins: the PMOS half of the fixed load, keeps rise and fall alike} 90 340 0 0 0.2 0.2 {}
C {asap7/cap.sym} 700 20 0 0 {name=C1 value=0.621f}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 700 50 0 0 {name=l18 lab=m0}
T {bit 0: sized from measured steps so the step is binary despite the wire load on m0} 790 10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l19 lab=m0}
C {devices/lab_pin.sym} 680 100 0 0 {name=l20 lab=c0}
C {devices/lab_pin.sym} 720 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l22 lab=vss}
T {1 fin: same on-resistance times capacitance for every bit} 790 90 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 100 0 0 {name=Cw1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l23 lab=m0}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l24 lab=vss}
C {asap7/cap.sym} 700 240 0 0 {name=C2 value=1.113f}
C {devices/lab_pin.sym} 700 210 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 700 270 0 0 {name=l26 lab=m1}
T {bit 1: sized from measured steps so the step is binary despite the wire load on m1} 790 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 320 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 290 0 0 {name=l27 lab=m1}
C {devices/lab_pin.sym} 680 320 0 0 {name=l28 lab=c1}
C {devices/lab_pin.sym} 720 350 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 720 320 0 0 {name=l30 lab=vss}
T {2 fins: same on-resistance times capacitance for every bit} 790 310 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 320 0 0 {name=Cw2}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l31 lab=m1}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l32 lab=vss}
C {asap7/cap.sym} 700 460 0 0 {name=C3 value=2.098f}
C {devices/lab_pin.sym} 700 430 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 700 490 0 0 {name=l34 lab=m2}
T {bit 2: sized from measured steps so the step is binary despite the wire load on m2} 790 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 540 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 720 510 0 0 {name=l35 lab=m2}
C {devices/lab_pin.sym} 680 540 0 0 {name=l36 lab=c2}
C {devices/lab_pin.sym} 720 570 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 720 540 0 0 {name=l38 lab=vss}
T {4 fins: same on-resistance times capacitance for every bit} 790 530 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 540 0 0 {name=Cw3}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l39 lab=m2}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l40 lab=vss}
C {asap7/cap.sym} 700 680 0 0 {name=C4 value=4.062f}
C {devices/lab_pin.sym} 700 650 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 700 710 0 0 {name=l42 lab=m3}
T {bit 3: sized from measured steps so the step is binary despite the wire load on m3} 790 670 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 760 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 720 730 0 0 {name=l43 lab=m3}
C {devices/lab_pin.sym} 680 760 0 0 {name=l44 lab=c3}
C {devices/lab_pin.sym} 720 790 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 720 760 0 0 {name=l46 lab=vss}
T {8 fins: same on-resistance times capacitance for every bit} 790 750 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 760 0 0 {name=Cw4}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l47 lab=m3}
C {devices/lab_pin.sym} 1200 790 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 700 900 0 0 {name=C5 value=7.983f}
C {devices/lab_pin.sym} 700 870 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 700 930 0 0 {name=l50 lab=m4}
T {bit 4: sized from measured steps so the step is binary despite the wire load on m4} 790 890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 980 0 0 {name=N9 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 720 950 0 0 {name=l51 lab=m4}
C {devices/lab_pin.sym} 680 980 0 0 {name=l52 lab=c4}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 980 0 0 {name=l54 lab=vss}
T {16 fins: same on-resistance times capacitance for every bit} 790 970 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 980 0 0 {name=Cw5}
C {devices/lab_pin.sym} 1200 950 0 0 {name=l55 lab=m4}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=l56 lab=vss}
C {asap7/cap.sym} 700 1120 0 0 {name=C6 value=15.821f}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l58 lab=m5}
T {bit 5: sized from measured steps so the step is binary despite the wire load on m5} 790 1110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1200 0 0 {name=N10 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l59 lab=m5}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l60 lab=c5}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l62 lab=vss}
T {32 fins: same on-resistance times capacitance for every bit} 790 1190 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 1200 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l63 lab=m5}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l64 lab=vss}
