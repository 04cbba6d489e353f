v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=start}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=c5}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=c4}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=c3}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=c2}
C {devices/opin.sym} -400 -240 0 0 {name=p8 lab=tap7}
C {devices/opin.sym} -400 -220 0 0 {name=p9 lab=tap6}
C {devices/opin.sym} -400 -200 0 0 {name=p10 lab=tap5}
C {devices/opin.sym} -400 -180 0 0 {name=p11 lab=tap4}
C {devices/opin.sym} -400 -160 0 0 {name=p12 lab=tap3}
C {devices/opin.sym} -400 -140 0 0 {name=p13 lab=tap2}
C {devices/opin.sym} -400 -120 0 0 {name=p14 lab=tap1}
C {devices/opin.sym} -400 -100 0 0 {name=p15 lab=tap0}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=start_d}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=start}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: a light load on pulse_copy} 90 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=start_d}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=start}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {2 fins: matches N1} 90 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 240 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 lab=start_b}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 lab=start_d}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=vdd}
T {4 fins: drives the eight tap gates} 90 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 360 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=start_b}
C {devices/lab_pin.sym} 20 390 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 360 0 0 {name=l15 lab=start_d}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=vss}
T {4 fins: matches N3} 90 350 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 480 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l17 lab=start_d}
C {devices/lab_pin.sym} 0 510 0 0 {name=l18 lab=vss}
C {asap7/cwire.sym} 0 600 0 0 {name=Cw2}
C {devices/lab_pin.sym} 0 570 0 0 {name=l19 lab=start_b}
C {devices/lab_pin.sym} 0 630 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 0 720 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 690 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l22 lab=tap0}
C {devices/lab_pin.sym} -20 720 0 0 {name=l23 lab=start_b}
C {devices/lab_pin.sym} 20 720 0 0 {name=l24 lab=vdd}
T {2 fins: resets the tap when start falls} 90 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 840 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 810 0 0 {name=l25 lab=tap0}
C {devices/lab_pin.sym} 20 870 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l27 lab=start_b}
C {devices/lab_pin.sym} 20 840 0 0 {name=l28 lab=vss}
T {2 fins: tap 0 falls through its load, one unit a tap more than the last} 90 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 320 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l31 lab=tap0}
C {devices/lab_pin.sym} 320 0 0 0 {name=l32 lab=vss}
T {5 fins: 1 units of the fixed part of a ring node, as gate capacitance} 390 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 120 0 0 {name=N8 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 320 90 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 320 150 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 280 120 0 0 {name=l35 lab=tap0}
C {devices/lab_pin.sym} 320 120 0 0 {name=l36 lab=vdd}
T {5 fins: the PMOS half of the fixed part} 390 110 0 0 0.2 0.2 {}
C {asap7/cap.sym} 300 240 0 0 {name=C1 value=0.443f}
C {devices/lab_pin.sym} 300 210 0 0 {name=l37 lab=tap0}
C {devices/lab_pin.sym} 300 270 0 0 {name=l38 lab=m0_5}
T {1 units of c5 of a ring node} 390 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 360 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l39 lab=m0_5}
C {devices/lab_pin.sym} 320 390 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 280 360 0 0 {name=l41 lab=c5}
C {devices/lab_pin.sym} 320 360 0 0 {name=l42 lab=vss}
T {1 fins: switch of c5, fins in proportion to the cap where one fin allows} 390 350 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 480 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 450 0 0 {name=l43 lab=m0_5}
C {devices/lab_pin.sym} 300 510 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 300 600 0 0 {name=C2 value=0.2235f}
C {devices/lab_pin.sym} 300 570 0 0 {name=l45 lab=tap0}
C {devices/lab_pin.sym} 300 630 0 0 {name=l46 lab=m0_4}
T {1 units of c4 of a ring node} 390 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 720 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 690 0 0 {name=l47 lab=m0_4}
C {devices/lab_pin.sym} 320 750 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 280 720 0 0 {name=l49 lab=c4}
C {devices/lab_pin.sym} 320 720 0 0 {name=l50 lab=vss}
T {1 fins: switch of c4, fins in proportion to the cap where one fin allows} 390 710 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 840 0 0 {name=Cw4}
C {devices/lab_pin.sym} 300 810 0 0 {name=l51 lab=m0_4}
C {devices/lab_pin.sym} 300 870 0 0 {name=l52 lab=vss}
C {asap7/cap.sym} 600 0 0 0 {name=C3 value=0.1137f}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l53 lab=tap0}
C {devices/lab_pin.sym} 600 30 0 0 {name=l54 lab=m0_3}
T {1 units of c3 of a ring node} 690 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 120 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 90 0 0 {name=l55 lab=m0_3}
C {devices/lab_pin.sym} 620 150 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 580 120 0 0 {name=l57 lab=c3}
C {devices/lab_pin.sym} 620 120 0 0 {name=l58 lab=vss}
T {1 fins: switch of c3, fins in proportion to the cap where one fin allows} 690 110 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 600 240 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 210 0 0 {name=l59 lab=m0_3}
C {devices/lab_pin.sym} 600 270 0 0 {name=l60 lab=vss}
C {asap7/cap.sym} 600 360 0 0 {name=C4 value=0.05874f}
C {devices/lab_pin.sym} 600 330 0 0 {name=l61 lab=tap0}
C {devices/lab_pin.sym} 600 390 0 0 {name=l62 lab=m0_2}
T {1 units of c2 of a ring node} 690 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 480 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 450 0 0 {name=l63 lab=m0_2}
C {devices/lab_pin.sym} 620 510 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 580 480 0 0 {name=l65 lab=c2}
C {devices/lab_pin.sym} 620 480 0 0 {name=l66 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 690 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 600 600 0 0 {name=Cw6}
C {devices/lab_pin.sym} 600 570 0 0 {name=l67 lab=m0_2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l68 lab=vss}
C {asap7/cap.sym} 600 720 0 0 {name=C5 value=0.0245f}
C {devices/lab_pin.sym} 600 690 0 0 {name=l69 lab=tap0}
C {devices/lab_pin.sym} 600 750 0 0 {name=l70 lab=vss}
T {mean of c1 and c0, which are left out} 690 710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 840 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 810 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 620 870 0 0 {name=l72 lab=tap1}
C {devices/lab_pin.sym} 580 840 0 0 {name=l73 lab=start_b}
C {devices/lab_pin.sym} 620 840 0 0 {name=l74 lab=vdd}
T {as in tap 0} 690 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l75 lab=tap1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l77 lab=start_b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l78 lab=vss}
T {as in tap 0} 990 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 120 0 0 {name=N15 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 920 90 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 150 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 880 120 0 0 {name=l81 lab=tap1}
C {devices/lab_pin.sym} 920 120 0 0 {name=l82 lab=vss}
T {10 fins: 2 units of the fixed part of a ring node, as gate capacitance} 990 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 900 240 0 0 {name=N16 model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 920 210 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 920 270 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 880 240 0 0 {name=l85 lab=tap1}
C {devices/lab_pin.sym} 920 240 0 0 {name=l86 lab=vdd}
T {10 fins: the PMOS half of the fixed part} 990 230 0 0 0.2 0.2 {}
C {asap7/cap.sym} 900 360 0 0 {name=C6 value=0.886f}
C {devices/lab_pin.sym} 900 330 0 0 {name=l87 lab=tap1}
C {devices/lab_pin.sym} 900 390 0 0 {name=l88 lab=m1_5}
T {2 units of c5 of a ring node} 990 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 480 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 450 0 0 {name=l89 lab=m1_5}
C {devices/lab_pin.sym} 920 510 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 880 480 0 0 {name=l91 lab=c5}
C {devices/lab_pin.sym} 920 480 0 0 {name=l92 lab=vss}
T {2 fins: switch of c5, fins in proportion to the cap where one fin allows} 990 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 900 600 0 0 {name=Cw7}
C {devices/lab_pin.sym} 900 570 0 0 {name=l93 lab=m1_5}
C {devices/lab_pin.sym} 900 630 0 0 {name=l94 lab=vss}
C {asap7/cap.sym} 900 720 0 0 {name=C7 value=0.447f}
C {devices/lab_pin.sym} 900 690 0 0 {name=l95 lab=tap1}
C {devices/lab_pin.sym} 900 750 0 0 {name=l96 lab=m1_4}
T {2 units of c4 of a ring node} 990 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 840 0 0 {name=N18 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 810 0 0 {name=l97 lab=m1_4}
C {devices/lab_pin.sym} 920 870 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 880 840 0 0 {name=l99 lab=c4}
C {devices/lab_pin.sym} 920 840 0 0 {name=l100 lab=vss}
T {1 fins: switch of c4, fins in proportion to the cap where one fin allows} 990 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 0 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l101 lab=m1_4}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l102 lab=vss}
C {asap7/cap.sym} 1200 120 0 0 {name=C8 value=0.2275f}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l103 lab=tap1}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l104 lab=m1_3}
T {2 units of c3 of a ring node} 1290 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 240 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l105 lab=m1_3}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l107 lab=c3}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l108 lab=vss}
T {1 fins: switch of c3, fins in proportion to the cap where one fin allows} 1290 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 360 0 0 {name=Cw9}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l109 lab=m1_3}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l110 lab=vss}
C {asap7/cap.sym} 1200 480 0 0 {name=C9 value=0.1175f}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l111 lab=tap1}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l112 lab=m1_2}
T {2 units of c2 of a ring node} 1290 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l113 lab=m1_2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l115 lab=c2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l116 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 1290 590 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 720 0 0 {name=Cw10}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l117 lab=m1_2}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l118 lab=vss}
C {asap7/cap.sym} 1200 840 0 0 {name=C10 value=0.049f}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l119 lab=tap1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l120 lab=vss}
T {mean of c1 and c0, which are left out} 1290 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 0 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l122 lab=tap2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l123 lab=start_b}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l124 lab=vdd}
T {as in tap 0} 1590 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 120 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l125 lab=tap2}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l127 lab=start_b}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l128 lab=vss}
T {as in tap 0} 1590 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 240 0 0 {name=N23 model=nmos_lvt l=20n nfin=15}
C {devices/lab_pin.sym} 1520 210 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l131 lab=tap2}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l132 lab=vss}
T {15 fins: 3 units of the fixed part of a ring node, as gate capacitance} 1590 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 360 0 0 {name=N24 model=pmos_lvt l=20n nfin=15}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1520 390 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l135 lab=tap2}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l136 lab=vdd}
T {15 fins: the PMOS half of the fixed part} 1590 350 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1500 480 0 0 {name=C11 value=1.329f}
C {devices/lab_pin.sym} 1500 450 0 0 {name=l137 lab=tap2}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l138 lab=m2_5}
T {3 units of c5 of a ring node} 1590 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 600 0 0 {name=N25 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l139 lab=m2_5}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l141 lab=c5}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l142 lab=vss}
T {3 fins: switch of c5, fins in proportion to the cap where one fin allows} 1590 590 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1500 720 0 0 {name=Cw11}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l143 lab=m2_5}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l144 lab=vss}
C {asap7/cap.sym} 1500 840 0 0 {name=C12 value=0.6706f}
C {devices/lab_pin.sym} 1500 810 0 0 {name=l145 lab=tap2}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l146 lab=m2_4}
T {3 units of c4 of a ring node} 1590 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 0 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l147 lab=m2_4}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l149 lab=c4}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l150 lab=vss}
T {1 fins: switch of c4, fins in proportion to the cap where one fin allows} 1890 -10 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1800 120 0 0 {name=Cw12}
C {devices/lab_pin.sym} 1800 90 0 0 {name=l151 lab=m2_4}
C {devices/lab_pin.sym} 1800 150 0 0 {name=l152 lab=vss}
C {asap7/cap.sym} 1800 240 0 0 {name=C13 value=0.3412f}
C {devices/lab_pin.sym} 1800 210 0 0 {name=l153 lab=tap2}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l154 lab=m2_3}
T {3 units of c3 of a ring node} 1890 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 360 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l155 lab=m2_3}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1780 360 0 0 {name=l157 lab=c3}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l158 lab=vss}
T {1 fins: switch of c3, fins in proportion to the cap where one fin allows} 1890 350 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1800 480 0 0 {name=Cw13}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l159 lab=m2_3}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l160 lab=vss}
C {asap7/cap.sym} 1800 600 0 0 {name=C14 value=0.1762f}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l161 lab=tap2}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l162 lab=m2_2}
T {3 units of c2 of a ring node} 1890 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 720 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l163 lab=m2_2}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l165 lab=c2}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l166 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 1890 710 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1800 840 0 0 {name=Cw14}
C {devices/lab_pin.sym} 1800 810 0 0 {name=l167 lab=m2_2}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l168 lab=vss}
C {asap7/cap.sym} 2100 0 0 0 {name=C15 value=0.0735f}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l169 lab=tap2}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l170 lab=vss}
T {mean of c1 and c0, which are left out} 2190 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 120 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l172 lab=tap3}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l173 lab=start_b}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l174 lab=vdd}
T {as in tap 0} 2190 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 240 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 210 0 0 {name=l175 lab=tap3}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l177 lab=start_b}
C {devices/lab_pin.sym} 2120 240 0 0 {name=l178 lab=vss}
T {as in tap 0} 2190 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 360 0 0 {name=N31 model=nmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l181 lab=tap3}
C {devices/lab_pin.sym} 2120 360 0 0 {name=l182 lab=vss}
T {20 fins: 4 units of the fixed part of a ring node, as gate capacitance} 2190 350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 480 0 0 {name=N32 model=pmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l185 lab=tap3}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l186 lab=vdd}
T {20 fins: the PMOS half of the fixed part} 2190 470 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2100 600 0 0 {name=C16 value=1.772f}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l187 lab=tap3}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l188 lab=m3_5}
T {4 units of c5 of a ring node} 2190 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 720 0 0 {name=N33 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l189 lab=m3_5}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l191 lab=c5}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l192 lab=vss}
T {4 fins: switch of c5, fins in proportion to the cap where one fin allows} 2190 710 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2100 840 0 0 {name=Cw15}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l193 lab=m3_5}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l194 lab=vss}
C {asap7/cap.sym} 2400 0 0 0 {name=C17 value=0.8941f}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l195 lab=tap3}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l196 lab=m3_4}
T {4 units of c4 of a ring node} 2490 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 120 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l197 lab=m3_4}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l199 lab=c4}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l200 lab=vss}
T {2 fins: switch of c4, fins in proportion to the cap where one fin allows} 2490 110 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2400 240 0 0 {name=Cw16}
C {devices/lab_pin.sym} 2400 210 0 0 {name=l201 lab=m3_4}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l202 lab=vss}
C {asap7/cap.sym} 2400 360 0 0 {name=C18 value=0.4549f}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l203 lab=tap3}
C {devices/lab_pin.sym} 2400 390 0 0 {name=l204 lab=m3_3}
T {4 units of c3 of a ring node} 2490 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 480 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l205 lab=m3_3}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l207 lab=c3}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l208 lab=vss}
T {1 fins: switch of c3, fins in proportion to the cap where one fin allows} 2490 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2400 600 0 0 {name=Cw17}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l209 lab=m3_3}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l210 lab=vss}
C {asap7/cap.sym} 2400 720 0 0 {name=C19 value=0.235f}
C {devices/lab_pin.sym} 2400 690 0 0 {name=l211 lab=tap3}
C {devices/lab_pin.sym} 2400 750 0 0 {name=l212 lab=m3_2}
T {4 units of c2 of a ring node} 2490 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 840 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l213 lab=m3_2}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l215 lab=c2}
C {devices/lab_pin.sym} 2420 840 0 0 {name=l216 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 2490 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2700 0 0 0 {name=Cw18}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l217 lab=m3_2}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l218 lab=vss}
C {asap7/cap.sym} 2700 120 0 0 {name=C20 value=0.098f}
C {devices/lab_pin.sym} 2700 90 0 0 {name=l219 lab=tap3}
C {devices/lab_pin.sym} 2700 150 0 0 {name=l220 lab=vss}
T {mean of c1 and c0, which are left out} 2790 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 240 0 0 {name=N37 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2720 210 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l222 lab=tap4}
C {devices/lab_pin.sym} 2680 240 0 0 {name=l223 lab=start_b}
C {devices/lab_pin.sym} 2720 240 0 0 {name=l224 lab=vdd}
T {as in tap 0} 2790 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 360 0 0 {name=N38 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l225 lab=tap4}
C {devices/lab_pin.sym} 2720 390 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 2680 360 0 0 {name=l227 lab=start_b}
C {devices/lab_pin.sym} 2720 360 0 0 {name=l228 lab=vss}
T {as in tap 0} 2790 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 480 0 0 {name=N39 model=nmos_lvt l=20n nfin=25}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 2720 510 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 2680 480 0 0 {name=l231 lab=tap4}
C {devices/lab_pin.sym} 2720 480 0 0 {name=l232 lab=vss}
T {25 fins: 5 units of the fixed part of a ring node, as gate capacitance} 2790 470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 600 0 0 {name=N40 model=pmos_lvt l=20n nfin=25}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l235 lab=tap4}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l236 lab=vdd}
T {25 fins: the PMOS half of the fixed part} 2790 590 0 0 0.2 0.2 {}
C {asap7/cap.sym} 2700 720 0 0 {name=C21 value=2.215f}
C {devices/lab_pin.sym} 2700 690 0 0 {name=l237 lab=tap4}
C {devices/lab_pin.sym} 2700 750 0 0 {name=l238 lab=m4_5}
T {5 units of c5 of a ring node} 2790 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 840 0 0 {name=N41 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2720 810 0 0 {name=l239 lab=m4_5}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l240 lab=vss}
C {devices/lab_pin.sym} 2680 840 0 0 {name=l241 lab=c5}
C {devices/lab_pin.sym} 2720 840 0 0 {name=l242 lab=vss}
T {4 fins: switch of c5, fins in proportion to the cap where one fin allows} 2790 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3000 0 0 0 {name=Cw19}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l243 lab=m4_5}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l244 lab=vss}
C {asap7/cap.sym} 3000 120 0 0 {name=C22 value=1.118f}
C {devices/lab_pin.sym} 3000 90 0 0 {name=l245 lab=tap4}
C {devices/lab_pin.sym} 3000 150 0 0 {name=l246 lab=m4_4}
T {5 units of c4 of a ring node} 3090 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3000 240 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3020 210 0 0 {name=l247 lab=m4_4}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 2980 240 0 0 {name=l249 lab=c4}
C {devices/lab_pin.sym} 3020 240 0 0 {name=l250 lab=vss}
T {2 fins: switch of c4, fins in proportion to the cap where one fin allows} 3090 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3000 360 0 0 {name=Cw20}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l251 lab=m4_4}
C {devices/lab_pin.sym} 3000 390 0 0 {name=l252 lab=vss}
C {asap7/cap.sym} 3000 480 0 0 {name=C23 value=0.5687f}
C {devices/lab_pin.sym} 3000 450 0 0 {name=l253 lab=tap4}
C {devices/lab_pin.sym} 3000 510 0 0 {name=l254 lab=m4_3}
T {5 units of c3 of a ring node} 3090 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3000 600 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l255 lab=m4_3}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l257 lab=c3}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l258 lab=vss}
T {1 fins: switch of c3, fins in proportion to the cap where one fin allows} 3090 590 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3000 720 0 0 {name=Cw21}
C {devices/lab_pin.sym} 3000 690 0 0 {name=l259 lab=m4_3}
C {devices/lab_pin.sym} 3000 750 0 0 {name=l260 lab=vss}
C {asap7/cap.sym} 3000 840 0 0 {name=C24 value=0.2937f}
C {devices/lab_pin.sym} 3000 810 0 0 {name=l261 lab=tap4}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l262 lab=m4_2}
T {5 units of c2 of a ring node} 3090 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 0 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l263 lab=m4_2}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l264 lab=vss}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l265 lab=c2}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l266 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 3390 -10 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3300 120 0 0 {name=Cw22}
C {devices/lab_pin.sym} 3300 90 0 0 {name=l267 lab=m4_2}
C {devices/lab_pin.sym} 3300 150 0 0 {name=l268 lab=vss}
C {asap7/cap.sym} 3300 240 0 0 {name=C25 value=0.1225f}
C {devices/lab_pin.sym} 3300 210 0 0 {name=l269 lab=tap4}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l270 lab=vss}
T {mean of c1 and c0, which are left out} 3390 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 360 0 0 {name=N45 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3320 330 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 3320 390 0 0 {name=l272 lab=tap5}
C {devices/lab_pin.sym} 3280 360 0 0 {name=l273 lab=start_b}
C {devices/lab_pin.sym} 3320 360 0 0 {name=l274 lab=vdd}
T {as in tap 0} 3390 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 480 0 0 {name=N46 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3320 450 0 0 {name=l275 lab=tap5}
C {devices/lab_pin.sym} 3320 510 0 0 {name=l276 lab=vss}
C {devices/lab_pin.sym} 3280 480 0 0 {name=l277 lab=start_b}
C {devices/lab_pin.sym} 3320 480 0 0 {name=l278 lab=vss}
T {as in tap 0} 3390 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 600 0 0 {name=N47 model=nmos_lvt l=20n nfin=30}
C {devices/lab_pin.sym} 3320 570 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 3320 630 0 0 {name=l280 lab=vss}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l281 lab=tap5}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l282 lab=vss}
T {30 fins: 6 units of the fixed part of a ring node, as gate capacitance} 3390 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 720 0 0 {name=N48 model=pmos_lvt l=20n nfin=30}
C {devices/lab_pin.sym} 3320 690 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 3320 750 0 0 {name=l284 lab=vdd}
C {devices/lab_pin.sym} 3280 720 0 0 {name=l285 lab=tap5}
C {devices/lab_pin.sym} 3320 720 0 0 {name=l286 lab=vdd}
T {30 fins: the PMOS half of the fixed part} 3390 710 0 0 0.2 0.2 {}
C {asap7/cap.sym} 3300 840 0 0 {name=C26 value=2.658f}
C {devices/lab_pin.sym} 3300 810 0 0 {name=l287 lab=tap5}
C {devices/lab_pin.sym} 3300 870 0 0 {name=l288 lab=m5_5}
T {6 units of c5 of a ring node} 3390 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3600 0 0 0 {name=N49 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l289 lab=m5_5}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l291 lab=c5}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l292 lab=vss}
T {5 fins: switch of c5, fins in proportion to the cap where one fin allows} 3690 -10 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3600 120 0 0 {name=Cw23}
C {devices/lab_pin.sym} 3600 90 0 0 {name=l293 lab=m5_5}
C {devices/lab_pin.sym} 3600 150 0 0 {name=l294 lab=vss}
C {asap7/cap.sym} 3600 240 0 0 {name=C27 value=1.341f}
C {devices/lab_pin.sym} 3600 210 0 0 {name=l295 lab=tap5}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l296 lab=m5_4}
T {6 units of c4 of a ring node} 3690 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3600 360 0 0 {name=N50 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l297 lab=m5_4}
C {devices/lab_pin.sym} 3620 390 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 3580 360 0 0 {name=l299 lab=c4}
C {devices/lab_pin.sym} 3620 360 0 0 {name=l300 lab=vss}
T {3 fins: switch of c4, fins in proportion to the cap where one fin allows} 3690 350 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3600 480 0 0 {name=Cw24}
C {devices/lab_pin.sym} 3600 450 0 0 {name=l301 lab=m5_4}
C {devices/lab_pin.sym} 3600 510 0 0 {name=l302 lab=vss}
C {asap7/cap.sym} 3600 600 0 0 {name=C28 value=0.6824f}
C {devices/lab_pin.sym} 3600 570 0 0 {name=l303 lab=tap5}
C {devices/lab_pin.sym} 3600 630 0 0 {name=l304 lab=m5_3}
T {6 units of c3 of a ring node} 3690 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3600 720 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 690 0 0 {name=l305 lab=m5_3}
C {devices/lab_pin.sym} 3620 750 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 3580 720 0 0 {name=l307 lab=c3}
C {devices/lab_pin.sym} 3620 720 0 0 {name=l308 lab=vss}
T {1 fins: switch of c3, fins in proportion to the cap where one fin allows} 3690 710 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3600 840 0 0 {name=Cw25}
C {devices/lab_pin.sym} 3600 810 0 0 {name=l309 lab=m5_3}
C {devices/lab_pin.sym} 3600 870 0 0 {name=l310 lab=vss}
C {asap7/cap.sym} 3900 0 0 0 {name=C29 value=0.3525f}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l311 lab=tap5}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l312 lab=m5_2}
T {6 units of c2 of a ring node} 3990 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3900 120 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3920 90 0 0 {name=l313 lab=m5_2}
C {devices/lab_pin.sym} 3920 150 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 3880 120 0 0 {name=l315 lab=c2}
C {devices/lab_pin.sym} 3920 120 0 0 {name=l316 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 3990 110 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3900 240 0 0 {name=Cw26}
C {devices/lab_pin.sym} 3900 210 0 0 {name=l317 lab=m5_2}
C {devices/lab_pin.sym} 3900 270 0 0 {name=l318 lab=vss}
C {asap7/cap.sym} 3900 360 0 0 {name=C30 value=0.147f}
C {devices/lab_pin.sym} 3900 330 0 0 {name=l319 lab=tap5}
C {devices/lab_pin.sym} 3900 390 0 0 {name=l320 lab=vss}
T {mean of c1 and c0, which are left out} 3990 350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3900 480 0 0 {name=N53 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3920 450 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 3920 510 0 0 {name=l322 lab=tap6}
C {devices/lab_pin.sym} 3880 480 0 0 {name=l323 lab=start_b}
C {devices/lab_pin.sym} 3920 480 0 0 {name=l324 lab=vdd}
T {as in tap 0} 3990 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3900 600 0 0 {name=N54 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3920 570 0 0 {name=l325 lab=tap6}
C {devices/lab_pin.sym} 3920 630 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 3880 600 0 0 {name=l327 lab=start_b}
C {devices/lab_pin.sym} 3920 600 0 0 {name=l328 lab=vss}
T {as in tap 0} 3990 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3900 720 0 0 {name=N55 model=nmos_lvt l=20n nfin=35}
C {devices/lab_pin.sym} 3920 690 0 0 {name=l329 lab=vss}
C {devices/lab_pin.sym} 3920 750 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 3880 720 0 0 {name=l331 lab=tap6}
C {devices/lab_pin.sym} 3920 720 0 0 {name=l332 lab=vss}
T {35 fins: 7 units of the fixed part of a ring node, as gate capacitance} 3990 710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3900 840 0 0 {name=N56 model=pmos_lvt l=20n nfin=35}
C {devices/lab_pin.sym} 3920 810 0 0 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 3920 870 0 0 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 3880 840 0 0 {name=l335 lab=tap6}
C {devices/lab_pin.sym} 3920 840 0 0 {name=l336 lab=vdd}
T {35 fins: the PMOS half of the fixed part} 3990 830 0 0 0.2 0.2 {}
C {asap7/cap.sym} 4200 0 0 0 {name=C31 value=3.101f}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l337 lab=tap6}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l338 lab=m6_5}
T {7 units of c5 of a ring node} 4290 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4200 120 0 0 {name=N57 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 4220 90 0 0 {name=l339 lab=m6_5}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l340 lab=vss}
C {devices/lab_pin.sym} 4180 120 0 0 {name=l341 lab=c5}
C {devices/lab_pin.sym} 4220 120 0 0 {name=l342 lab=vss}
T {6 fins: switch of c5, fins in proportion to the cap where one fin allows} 4290 110 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 4200 240 0 0 {name=Cw27}
C {devices/lab_pin.sym} 4200 210 0 0 {name=l343 lab=m6_5}
C {devices/lab_pin.sym} 4200 270 0 0 {name=l344 lab=vss}
C {asap7/cap.sym} 4200 360 0 0 {name=C32 value=1.565f}
C {devices/lab_pin.sym} 4200 330 0 0 {name=l345 lab=tap6}
C {devices/lab_pin.sym} 4200 390 0 0 {name=l346 lab=m6_4}
T {7 units of c4 of a ring node} 4290 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4200 480 0 0 {name=N58 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 4220 450 0 0 {name=l347 lab=m6_4}
C {devices/lab_pin.sym} 4220 510 0 0 {name=l348 lab=vss}
C {devices/lab_pin.sym} 4180 480 0 0 {name=l349 lab=c4}
C {devices/lab_pin.sym} 4220 480 0 0 {name=l350 lab=vss}
T {3 fins: switch of c4, fins in proportion to the cap where one fin allows} 4290 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 4200 600 0 0 {name=Cw28}
C {devices/lab_pin.sym} 4200 570 0 0 {name=l351 lab=m6_4}
C {devices/lab_pin.sym} 4200 630 0 0 {name=l352 lab=vss}
C {asap7/cap.sym} 4200 720 0 0 {name=C33 value=0.7962f}
C {devices/lab_pin.sym} 4200 690 0 0 {name=l353 lab=tap6}
C {devices/lab_pin.sym} 4200 750 0 0 {name=l354 lab=m6_3}
T {7 units of c3 of a ring node} 4290 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4200 840 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4220 810 0 0 {name=l355 lab=m6_3}
C {devices/lab_pin.sym} 4220 870 0 0 {name=l356 lab=vss}
C {devices/lab_pin.sym} 4180 840 0 0 {name=l357 lab=c3}
C {devices/lab_pin.sym} 4220 840 0 0 {name=l358 lab=vss}
T {2 fins: switch of c3, fins in proportion to the cap where one fin allows} 4290 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 4500 0 0 0 {name=Cw29}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l359 lab=m6_3}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l360 lab=vss}
C {asap7/cap.sym} 4500 120 0 0 {name=C34 value=0.4112f}
C {devices/lab_pin.sym} 4500 90 0 0 {name=l361 lab=tap6}
C {devices/lab_pin.sym} 4500 150 0 0 {name=l362 lab=m6_2}
T {7 units of c2 of a ring node} 4590 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4500 240 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 4520 210 0 0 {name=l363 lab=m6_2}
C {devices/lab_pin.sym} 4520 270 0 0 {name=l364 lab=vss}
C {devices/lab_pin.sym} 4480 240 0 0 {name=l365 lab=c2}
C {devices/lab_pin.sym} 4520 240 0 0 {name=l366 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 4590 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 4500 360 0 0 {name=Cw30}
C {devices/lab_pin.sym} 4500 330 0 0 {name=l367 lab=m6_2}
C {devices/lab_pin.sym} 4500 390 0 0 {name=l368 lab=vss}
C {asap7/cap.sym} 4500 480 0 0 {name=C35 value=0.1715f}
C {devices/lab_pin.sym} 4500 450 0 0 {name=l369 lab=tap6}
C {devices/lab_pin.sym} 4500 510 0 0 {name=l370 lab=vss}
T {mean of c1 and c0, which are left out} 4590 470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4500 600 0 0 {name=N61 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4520 570 0 0 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 4520 630 0 0 {name=l372 lab=tap7}
C {devices/lab_pin.sym} 4480 600 0 0 {name=l373 lab=start_b}
C {devices/lab_pin.sym} 4520 600 0 0 {name=l374 lab=vdd}
T {as in tap 0} 4590 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4500 720 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4520 690 0 0 {name=l375 lab=tap7}
C {devices/lab_pin.sym} 4520 750 0 0 {name=l376 lab=vss}
C {devices/lab_pin.sym} 4480 720 0 0 {name=l377 lab=start_b}
C {devices/lab_pin.sym} 4520 720 0 0 {name=l378 lab=vss}
T {as in tap 0} 4590 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4500 840 0 0 {name=N63 model=nmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 4520 810 0 0 {name=l379 lab=vss}
C {devices/lab_pin.sym} 4520 870 0 0 {name=l380 lab=vss}
C {devices/lab_pin.sym} 4480 840 0 0 {name=l381 lab=tap7}
C {devices/lab_pin.sym} 4520 840 0 0 {name=l382 lab=vss}
T {40 fins: 8 units of the fixed part of a ring node, as gate capacitance} 4590 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4800 0 0 0 {name=N64 model=pmos_lvt l=20n nfin=40}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l383 lab=vdd}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l384 lab=vdd}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l385 lab=tap7}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l386 lab=vdd}
T {40 fins: the PMOS half of the fixed part} 4890 -10 0 0 0.2 0.2 {}
C {asap7/cap.sym} 4800 120 0 0 {name=C36 value=3.544f}
C {devices/lab_pin.sym} 4800 90 0 0 {name=l387 lab=tap7}
C {devices/lab_pin.sym} 4800 150 0 0 {name=l388 lab=m7_5}
T {8 units of c5 of a ring node} 4890 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4800 240 0 0 {name=N65 model=nmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 4820 210 0 0 {name=l389 lab=m7_5}
C {devices/lab_pin.sym} 4820 270 0 0 {name=l390 lab=vss}
C {devices/lab_pin.sym} 4780 240 0 0 {name=l391 lab=c5}
C {devices/lab_pin.sym} 4820 240 0 0 {name=l392 lab=vss}
T {7 fins: switch of c5, fins in proportion to the cap where one fin allows} 4890 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 4800 360 0 0 {name=Cw31}
C {devices/lab_pin.sym} 4800 330 0 0 {name=l393 lab=m7_5}
C {devices/lab_pin.sym} 4800 390 0 0 {name=l394 lab=vss}
C {asap7/cap.sym} 4800 480 0 0 {name=C37 value=1.788f}
C {devices/lab_pin.sym} 4800 450 0 0 {name=l395 lab=tap7}
C {devices/lab_pin.sym} 4800 510 0 0 {name=l396 lab=m7_4}
T {8 units of c4 of a ring node} 4890 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4800 600 0 0 {name=N66 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 4820 570 0 0 {name=l397 lab=m7_4}
C {devices/lab_pin.sym} 4820 630 0 0 {name=l398 lab=vss}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l399 lab=c4}
C {devices/lab_pin.sym} 4820 600 0 0 {name=l400 lab=vss}
T {4 fins: switch of c4, fins in proportion to the cap where one fin allows} 4890 590 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 4800 720 0 0 {name=Cw32}
C {devices/lab_pin.sym} 4800 690 0 0 {name=l401 lab=m7_4}
C {devices/lab_pin.sym} 4800 750 0 0 {name=l402 lab=vss}
C {asap7/cap.sym} 4800 840 0 0 {name=C38 value=0.9099f}
C {devices/lab_pin.sym} 4800 810 0 0 {name=l403 lab=tap7}
C {devices/lab_pin.sym} 4800 870 0 0 {name=l404 lab=m7_3}
T {8 units of c3 of a ring node} 4890 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5100 0 0 0 {name=N67 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 5120 -30 0 0 {name=l405 lab=m7_3}
C {devices/lab_pin.sym} 5120 30 0 0 {name=l406 lab=vss}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l407 lab=c3}
C {devices/lab_pin.sym} 5120 0 0 0 {name=l408 lab=vss}
T {2 fins: switch of c3, fins in proportion to the cap where one fin allows} 5190 -10 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 5100 120 0 0 {name=Cw33}
C {devices/lab_pin.sym} 5100 90 0 0 {name=l409 lab=m7_3}
C {devices/lab_pin.sym} 5100 150 0 0 {name=l410 lab=vss}
C {asap7/cap.sym} 5100 240 0 0 {name=C39 value=0.47f}
C {devices/lab_pin.sym} 5100 210 0 0 {name=l411 lab=tap7}
C {devices/lab_pin.sym} 5100 270 0 0 {name=l412 lab=m7_2}
T {8 units of c2 of a ring node} 5190 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5100 360 0 0 {name=N68 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 5120 330 0 0 {name=l413 lab=m7_2}
C {devices/lab_pin.sym} 5120 390 0 0 {name=l414 lab=vss}
C {devices/lab_pin.sym} 5080 360 0 0 {name=l415 lab=c2}
C {devices/lab_pin.sym} 5120 360 0 0 {name=l416 lab=vss}
T {1 fins: switch of c2, fins in proportion to the cap where one fin allows} 5190 350 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 5100 480 0 0 {name=Cw34}
C {devices/lab_pin.sym} 5100 450 0 0 {name=l417 lab=m7_2}
C {devices/lab_pin.sym} 5100 510 0 0 {name=l418 lab=vss}
C {asap7/cap.sym} 5100 600 0 0 {name=C40 value=0.196f}
C {devices/lab_pin.sym} 5100 570 0 0 {name=l419 lab=tap7}
C {devices/lab_pin.sym} 5100 630 0 0 {name=l420 lab=vss}
T {mean of c1 and c0, which are left out} 5190 590 0 0 0.2 0.2 {}
