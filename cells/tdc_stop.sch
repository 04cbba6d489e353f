v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=stop}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=win}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=c5}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=c4}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=c3}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=c2}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=c1}
C {devices/ipin.sym} -400 -200 0 0 {name=p10 lab=c0}
C {devices/opin.sym} -400 -180 0 0 {name=p11 lab=clk}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=stop_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=stop}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4 fins: the largest load the ring may see on p5} 90 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=win}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {8 fins: keeps the stack near a single 4-fin device} 90 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 240 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 lab=stop_b}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 lab=stop}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=vdd}
T {4 fins: only resets stop_b when p5 falls} 90 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 360 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 0 {name=l14 lab=stop_b}
C {devices/lab_pin.sym} -20 360 0 0 {name=l15 lab=win}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=vdd}
T {1 fin: holds stop_b high outside the window} 90 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 480 0 0 {name=N5 model=nmos_lvt l=20n nfin=30}
C {devices/lab_pin.sym} 20 450 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 510 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l19 lab=stop_b}
C {devices/lab_pin.sym} 20 480 0 0 {name=l20 lab=vss}
T {30 fins: fixed part of the replica load} 90 470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N6 model=pmos_lvt l=20n nfin=30}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l23 lab=stop_b}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=vdd}
T {30 fins: the PMOS half of the fixed part} 90 590 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 720 0 0 {name=C1 value=0.1988f}
C {devices/lab_pin.sym} 0 690 0 0 {name=l25 lab=stop_b}
C {devices/lab_pin.sym} 0 750 0 0 {name=l26 lab=m0}
T {0.316 of c0 of a ring node} 90 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 840 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l27 lab=m0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l29 lab=c0}
C {devices/lab_pin.sym} 20 840 0 0 {name=l30 lab=vss}
T {1 fins: switch of c0, fins in proportion to the cap where one fin allows} 90 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 0 0 0 {name=Cw1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l31 lab=m0}
C {devices/lab_pin.sym} 300 30 0 0 {name=l32 lab=vss}
C {asap7/cap.sym} 300 120 0 0 {name=C2 value=0.3542f}
C {devices/lab_pin.sym} 300 90 0 0 {name=l33 lab=stop_b}
C {devices/lab_pin.sym} 300 150 0 0 {name=l34 lab=m1}
T {0.316 of c1 of a ring node} 390 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 240 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l35 lab=m1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 280 240 0 0 {name=l37 lab=c1}
C {devices/lab_pin.sym} 320 240 0 0 {name=l38 lab=vss}
T {1 fins: switch of c1, fins in proportion to the cap where one fin allows} 390 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 360 0 0 {name=Cw2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l39 lab=m1}
C {devices/lab_pin.sym} 300 390 0 0 {name=l40 lab=vss}
C {asap7/cap.sym} 300 480 0 0 {name=C3 value=0.663f}
C {devices/lab_pin.sym} 300 450 0 0 {name=l41 lab=stop_b}
C {devices/lab_pin.sym} 300 510 0 0 {name=l42 lab=m2}
T {0.316 of c2 of a ring node} 390 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 600 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l43 lab=m2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l45 lab=c2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l46 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 390 590 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 720 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 690 0 0 {name=l47 lab=m2}
C {devices/lab_pin.sym} 300 750 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 300 840 0 0 {name=C4 value=1.284f}
C {devices/lab_pin.sym} 300 810 0 0 {name=l49 lab=stop_b}
C {devices/lab_pin.sym} 300 870 0 0 {name=l50 lab=m3}
T {0.316 of c3 of a ring node} 390 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l51 lab=m3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l53 lab=c3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l54 lab=vss}
T {3 fins: switch of c3, fins in proportion to the cap where one fin allows} 690 -10 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 600 120 0 0 {name=Cw4}
C {devices/lab_pin.sym} 600 90 0 0 {name=l55 lab=m3}
C {devices/lab_pin.sym} 600 150 0 0 {name=l56 lab=vss}
C {asap7/cap.sym} 600 240 0 0 {name=C5 value=2.523f}
C {devices/lab_pin.sym} 600 210 0 0 {name=l57 lab=stop_b}
C {devices/lab_pin.sym} 600 270 0 0 {name=l58 lab=m4}
T {0.316 of c4 of a ring node} 690 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 360 0 0 {name=N11 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 620 330 0 0 {name=l59 lab=m4}
C {devices/lab_pin.sym} 620 390 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 580 360 0 0 {name=l61 lab=c4}
C {devices/lab_pin.sym} 620 360 0 0 {name=l62 lab=vss}
T {5 fins: switch of c4, fins in proportion to the cap where one fin allows} 690 350 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 600 480 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 450 0 0 {name=l63 lab=m4}
C {devices/lab_pin.sym} 600 510 0 0 {name=l64 lab=vss}
C {asap7/cap.sym} 600 600 0 0 {name=C6 value=4.999f}
C {devices/lab_pin.sym} 600 570 0 0 {name=l65 lab=stop_b}
C {devices/lab_pin.sym} 600 630 0 0 {name=l66 lab=m5}
T {0.316 of c5 of a ring node} 690 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 720 0 0 {name=N12 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 620 690 0 0 {name=l67 lab=m5}
C {devices/lab_pin.sym} 620 750 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 580 720 0 0 {name=l69 lab=c5}
C {devices/lab_pin.sym} 620 720 0 0 {name=l70 lab=vss}
T {10 fins: switch of c5, fins in proportion to the cap where one fin allows} 690 710 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 600 840 0 0 {name=Cw6}
C {devices/lab_pin.sym} 600 810 0 0 {name=l71 lab=m5}
C {devices/lab_pin.sym} 600 870 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=N13 model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 880 0 0 0 {name=l75 lab=stop_b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l76 lab=vdd}
T {6 fins: clock rises as stop_b falls} 990 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 120 0 0 {name=N14 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 920 90 0 0 {name=l77 lab=clk}
C {devices/lab_pin.sym} 920 150 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 880 120 0 0 {name=l79 lab=stop_b}
C {devices/lab_pin.sym} 920 120 0 0 {name=l80 lab=vss}
T {6 fins: drives 48 fins of flop clock gates} 990 110 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 900 240 0 0 {name=Cw7}
C {devices/lab_pin.sym} 900 210 0 0 {name=l81 lab=mid}
C {devices/lab_pin.sym} 900 270 0 0 {name=l82 lab=vss}
C {asap7/cwire.sym} 900 360 0 0 {name=Cw8}
C {devices/lab_pin.sym} 900 330 0 0 {name=l83 lab=stop_b}
C {devices/lab_pin.sym} 900 390 0 0 {name=l84 lab=vss}
