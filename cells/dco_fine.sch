v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=f6}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=f5}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=f4}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=f3}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=f2}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=f1}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=f0}
C {devices/iopin.sym} -400 -200 0 0 {name=p10 lab=p2}
C {devices/iopin.sym} -400 -180 0 0 {name=p11 lab=p3}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=p4}
C {devices/iopin.sym} -400 -140 0 0 {name=p13 lab=p5}
C {asap7/pfet.sym} -300 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -320 0 0 0 {name=l2 lab=f0}
C {devices/lab_pin.sym} -280 30 0 0 {name=l3 lab=fb0}
C {devices/lab_pin.sym} -280 0 0 0 {name=l4 lab=vdd}
T {1 fin: local driver for the 1-fin load of bit 0} -210 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -300 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 70 0 0 {name=l5 lab=fb0}
C {devices/lab_pin.sym} -320 100 0 0 {name=l6 lab=f0}
C {devices/lab_pin.sym} -280 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 100 0 0 {name=l8 lab=vss}
T {1 fin: as the PMOS above} -210 90 0 0 0.2 0.2 {}
C {asap7/cwire.sym} -500 50 0 0 {name=Cw1}
C {devices/lab_pin.sym} -500 20 0 0 {name=l9 lab=fb0}
C {devices/lab_pin.sym} -500 80 0 0 {name=l10 lab=vss}
C {asap7/pfet.sym} -300 250 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 220 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -320 250 0 0 {name=l12 lab=f1}
C {devices/lab_pin.sym} -280 280 0 0 {name=l13 lab=fb1}
C {devices/lab_pin.sym} -280 250 0 0 {name=l14 lab=vdd}
T {1 fin: local driver for the 2-fin load of bit 1} -210 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -300 350 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 320 0 0 {name=l15 lab=fb1}
C {devices/lab_pin.sym} -320 350 0 0 {name=l16 lab=f1}
C {devices/lab_pin.sym} -280 380 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -280 350 0 0 {name=l18 lab=vss}
T {1 fin: as the PMOS above} -210 340 0 0 0.2 0.2 {}
C {asap7/cwire.sym} -500 300 0 0 {name=Cw2}
C {devices/lab_pin.sym} -500 270 0 0 {name=l19 lab=fb1}
C {devices/lab_pin.sym} -500 330 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} -300 500 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 470 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -320 500 0 0 {name=l22 lab=f2}
C {devices/lab_pin.sym} -280 530 0 0 {name=l23 lab=fb2}
C {devices/lab_pin.sym} -280 500 0 0 {name=l24 lab=vdd}
T {1 fin: local driver for the 4-fin load of bit 2} -210 490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -300 600 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 570 0 0 {name=l25 lab=fb2}
C {devices/lab_pin.sym} -320 600 0 0 {name=l26 lab=f2}
C {devices/lab_pin.sym} -280 630 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -280 600 0 0 {name=l28 lab=vss}
T {1 fin: as the PMOS above} -210 590 0 0 0.2 0.2 {}
C {asap7/cwire.sym} -500 550 0 0 {name=Cw3}
C {devices/lab_pin.sym} -500 520 0 0 {name=l29 lab=fb2}
C {devices/lab_pin.sym} -500 580 0 0 {name=l30 lab=vss}
C {asap7/pfet.sym} -300 750 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -280 720 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -320 750 0 0 {name=l32 lab=f3}
C {devices/lab_pin.sym} -280 780 0 0 {name=l33 lab=fb3}
C {devices/lab_pin.sym} -280 750 0 0 {name=l34 lab=vdd}
T {2 fins: local driver for the 8-fin load of bit 3} -210 740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -300 850 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -280 820 0 0 {name=l35 lab=fb3}
C {devices/lab_pin.sym} -320 850 0 0 {name=l36 lab=f3}
C {devices/lab_pin.sym} -280 880 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} -280 850 0 0 {name=l38 lab=vss}
T {2 fins: as the PMOS above} -210 840 0 0 0.2 0.2 {}
C {asap7/cwire.sym} -500 800 0 0 {name=Cw4}
C {devices/lab_pin.sym} -500 770 0 0 {name=l39 lab=fb3}
C {devices/lab_pin.sym} -500 830 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} -300 1000 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} -280 970 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -320 1000 0 0 {name=l42 lab=f4}
C {devices/lab_pin.sym} -280 1030 0 0 {name=l43 lab=fb4}
C {devices/lab_pin.sym} -280 1000 0 0 {name=l44 lab=vdd}
T {4 fins: local driver for the 16-fin load of bit 4} -210 990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -300 1100 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} -280 1070 0 0 {name=l45 lab=fb4}
C {devices/lab_pin.sym} -320 1100 0 0 {name=l46 lab=f4}
C {devices/lab_pin.sym} -280 1130 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} -280 1100 0 0 {name=l48 lab=vss}
T {4 fins: as the PMOS above} -210 1090 0 0 0.2 0.2 {}
C {asap7/cwire.sym} -500 1050 0 0 {name=Cw5}
C {devices/lab_pin.sym} -500 1020 0 0 {name=l49 lab=fb4}
C {devices/lab_pin.sym} -500 1080 0 0 {name=l50 lab=vss}
C {asap7/pfet.sym} -300 1250 0 0 {name=N11 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} -280 1220 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -320 1250 0 0 {name=l52 lab=f5}
C {devices/lab_pin.sym} -280 1280 0 0 {name=l53 lab=fb5}
C {devices/lab_pin.sym} -280 1250 0 0 {name=l54 lab=vdd}
T {8 fins: local driver for the 32-fin load of bit 5} -210 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -300 1350 0 0 {name=N12 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} -280 1320 0 0 {name=l55 lab=fb5}
C {devices/lab_pin.sym} -320 1350 0 0 {name=l56 lab=f5}
C {devices/lab_pin.sym} -280 1380 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} -280 1350 0 0 {name=l58 lab=vss}
T {8 fins: as the PMOS above} -210 1340 0 0 0.2 0.2 {}
C {asap7/cwire.sym} -500 1300 0 0 {name=Cw6}
C {devices/lab_pin.sym} -500 1270 0 0 {name=l59 lab=fb5}
C {devices/lab_pin.sym} -500 1330 0 0 {name=l60 lab=vss}
C {asap7/pfet.sym} -300 1500 0 0 {name=N13 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} -280 1470 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -320 1500 0 0 {name=l62 lab=f6}
C {devices/lab_pin.sym} -280 1530 0 0 {name=l63 lab=fb6}
C {devices/lab_pin.sym} -280 1500 0 0 {name=l64 lab=vdd}
T {16 fins: one driver fin for every 4 load fins keeps fb6 steady against the ring} -210 1490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -300 1600 0 0 {name=N14 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} -280 1570 0 0 {name=l65 lab=fb6}
C {devices/lab_pin.sym} -320 1600 0 0 {name=l66 lab=f6}
C {devices/lab_pin.sym} -280 1630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} -280 1600 0 0 {name=l68 lab=vss}
T {16 fins: as the PMOS above} -210 1590 0 0 0.2 0.2 {}
C {asap7/cwire.sym} -500 1550 0 0 {name=Cw7}
C {devices/lab_pin.sym} -500 1520 0 0 {name=l69 lab=fb6}
C {devices/lab_pin.sym} -500 1580 0 0 {name=l70 lab=vss}
C {asap7/nfet.sym} 900 0 0 0 {name=N15 model=nmos_lvt l=38n nfin=32}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l71 lab=fb6}
C {devices/lab_pin.sym} 880 0 0 0 {name=l72 lab=p2}
C {devices/lab_pin.sym} 920 30 0 0 {name=l73 lab=fb6}
C {devices/lab_pin.sym} 920 0 0 0 {name=l74 lab=vss}
T {bit 6, half of 64 fins: the other half on the next node cancels most of the kick on fb6} 990 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 120 0 0 {name=N16 model=nmos_lvt l=38n nfin=32}
C {devices/lab_pin.sym} 920 90 0 0 {name=l75 lab=fb6}
C {devices/lab_pin.sym} 880 120 0 0 {name=l76 lab=p3}
C {devices/lab_pin.sym} 920 150 0 0 {name=l77 lab=fb6}
C {devices/lab_pin.sym} 920 120 0 0 {name=l78 lab=vss}
T {bit 6, second half} 990 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 240 0 0 {name=N17 model=nmos_lvt l=38n nfin=16}
C {devices/lab_pin.sym} 920 210 0 0 {name=l79 lab=fb5}
C {devices/lab_pin.sym} 880 240 0 0 {name=l80 lab=p4}
C {devices/lab_pin.sym} 920 270 0 0 {name=l81 lab=fb5}
C {devices/lab_pin.sym} 920 240 0 0 {name=l82 lab=vss}
T {bit 5, half of 32 fins: the other half on the next node cancels most of the kick on fb5} 990 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 360 0 0 {name=N18 model=nmos_lvt l=38n nfin=16}
C {devices/lab_pin.sym} 920 330 0 0 {name=l83 lab=fb5}
C {devices/lab_pin.sym} 880 360 0 0 {name=l84 lab=p5}
C {devices/lab_pin.sym} 920 390 0 0 {name=l85 lab=fb5}
C {devices/lab_pin.sym} 920 360 0 0 {name=l86 lab=vss}
T {bit 5, second half} 990 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 480 0 0 {name=N19 model=nmos_lvt l=38n nfin=8}
C {devices/lab_pin.sym} 920 450 0 0 {name=l87 lab=fb4}
C {devices/lab_pin.sym} 880 480 0 0 {name=l88 lab=p4}
C {devices/lab_pin.sym} 920 510 0 0 {name=l89 lab=fb4}
C {devices/lab_pin.sym} 920 480 0 0 {name=l90 lab=vss}
T {bit 4, half of 16 fins: the other half on the next node cancels most of the kick on fb4} 990 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 600 0 0 {name=N20 model=nmos_lvt l=38n nfin=8}
C {devices/lab_pin.sym} 920 570 0 0 {name=l91 lab=fb4}
C {devices/lab_pin.sym} 880 600 0 0 {name=l92 lab=p5}
C {devices/lab_pin.sym} 920 630 0 0 {name=l93 lab=fb4}
C {devices/lab_pin.sym} 920 600 0 0 {name=l94 lab=vss}
T {bit 4, second half} 990 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 720 0 0 {name=N21 model=nmos_lvt l=38n nfin=4}
C {devices/lab_pin.sym} 920 690 0 0 {name=l95 lab=fb3}
C {devices/lab_pin.sym} 880 720 0 0 {name=l96 lab=p4}
C {devices/lab_pin.sym} 920 750 0 0 {name=l97 lab=fb3}
C {devices/lab_pin.sym} 920 720 0 0 {name=l98 lab=vss}
T {bit 3, half of 8 fins: the other half on the next node cancels most of the kick on fb3} 990 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 840 0 0 {name=N22 model=nmos_lvt l=38n nfin=4}
C {devices/lab_pin.sym} 920 810 0 0 {name=l99 lab=fb3}
C {devices/lab_pin.sym} 880 840 0 0 {name=l100 lab=p5}
C {devices/lab_pin.sym} 920 870 0 0 {name=l101 lab=fb3}
C {devices/lab_pin.sym} 920 840 0 0 {name=l102 lab=vss}
T {bit 3, second half} 990 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 960 0 0 {name=N23 model=nmos_lvt l=38n nfin=2}
C {devices/lab_pin.sym} 920 930 0 0 {name=l103 lab=fb2}
C {devices/lab_pin.sym} 880 960 0 0 {name=l104 lab=p4}
C {devices/lab_pin.sym} 920 990 0 0 {name=l105 lab=fb2}
C {devices/lab_pin.sym} 920 960 0 0 {name=l106 lab=vss}
T {bit 2, half of 4 fins: the other half on the next node cancels most of the kick on fb2} 990 950 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1080 0 0 {name=N24 model=nmos_lvt l=38n nfin=2}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l107 lab=fb2}
C {devices/lab_pin.sym} 880 1080 0 0 {name=l108 lab=p5}
C {devices/lab_pin.sym} 920 1110 0 0 {name=l109 lab=fb2}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l110 lab=vss}
T {bit 2, second half} 990 1070 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1200 0 0 {name=N25 model=nmos_lvt l=38n nfin=1}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l111 lab=fb1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l112 lab=p4}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l113 lab=fb1}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l114 lab=vss}
T {bit 1, half of 2 fins: the other half on the next node cancels most of the kick on fb1} 990 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1320 0 0 {name=N26 model=nmos_lvt l=38n nfin=1}
C {devices/lab_pin.sym} 920 1290 0 0 {name=l115 lab=fb1}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l116 lab=p5}
C {devices/lab_pin.sym} 920 1350 0 0 {name=l117 lab=fb1}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l118 lab=vss}
T {bit 1, second half} 990 1310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 1440 0 0 {name=N27 model=nmos_lvt l=38n nfin=1}
C {devices/lab_pin.sym} 920 1410 0 0 {name=l119 lab=fb0}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l120 lab=p4}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l121 lab=fb0}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l122 lab=vss}
T {LSB, 1 fin at 38n: about 1.4 MHz a code near 4 GHz at tt} 990 1430 0 0 0.2 0.2 {}
T {No fine load on p1, so the p5 to p1 stage that the TDC replica copies does not move with the fine code} -700 -100 0 0 0.2 0.2 {}
