v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=c5}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=c4}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=c3}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=u2}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=u1}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=u0}
C {devices/opin.sym} -400 -200 0 0 {name=p10 lab=out}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins: the most that p5 may carry, as the stop path holds a copy of this cell} 90 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {4 fins, twice a tap driver; a dither unit is 0.375 of a tap unit, set on the bench for 7/8 LSB over 7 steps} 90 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 240 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=m0}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=u0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
T {2 fins: grounds m0 while u0 is high, so the loads of bit 0 count} 90 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 360 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l13 lab=m0}
C {devices/lab_pin.sym} 0 390 0 0 {name=l14 lab=vss}
C {asap7/nfet.sym} 0 480 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=m0}
C {devices/lab_pin.sym} -20 480 0 0 {name=l16 lab=out}
C {devices/lab_pin.sym} 20 510 0 0 {name=l17 lab=m0}
C {devices/lab_pin.sym} 20 480 0 0 {name=l18 lab=vss}
T {3 fins: gate part of one unit; with S/D on m0 it is a load only while u0 is high} 90 470 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 600 0 0 {name=C1 value=0.1661f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 0 630 0 0 {name=l20 lab=b0_5}
T {1 unit: 0.375 of the c5 copy of a tap unit} 90 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 720 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l21 lab=b0_5}
C {devices/lab_pin.sym} -20 720 0 0 {name=l22 lab=c5}
C {devices/lab_pin.sym} 20 750 0 0 {name=l23 lab=m0}
C {devices/lab_pin.sym} 20 720 0 0 {name=l24 lab=vss}
T {1 fin: switch of c5, one fin for about 0.15 fF} 90 710 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 840 0 0 {name=Cw2}
C {devices/lab_pin.sym} 0 810 0 0 {name=l25 lab=b0_5}
C {devices/lab_pin.sym} 0 870 0 0 {name=l26 lab=vss}
C {asap7/cap.sym} 300 0 0 0 {name=C2 value=0.0838f}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 300 30 0 0 {name=l28 lab=b0_4}
T {1 unit: 0.375 of the c4 copy of a tap unit} 390 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 120 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 90 0 0 {name=l29 lab=b0_4}
C {devices/lab_pin.sym} 280 120 0 0 {name=l30 lab=c4}
C {devices/lab_pin.sym} 320 150 0 0 {name=l31 lab=m0}
C {devices/lab_pin.sym} 320 120 0 0 {name=l32 lab=vss}
C {asap7/cwire.sym} 300 240 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 210 0 0 {name=l33 lab=b0_4}
C {devices/lab_pin.sym} 300 270 0 0 {name=l34 lab=vss}
C {asap7/cap.sym} 300 360 0 0 {name=C3 value=0.0426f}
C {devices/lab_pin.sym} 300 330 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 300 390 0 0 {name=l36 lab=b0_3}
T {1 unit: 0.375 of the c3 copy of a tap unit} 390 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 480 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 450 0 0 {name=l37 lab=b0_3}
C {devices/lab_pin.sym} 280 480 0 0 {name=l38 lab=c3}
C {devices/lab_pin.sym} 320 510 0 0 {name=l39 lab=m0}
C {devices/lab_pin.sym} 320 480 0 0 {name=l40 lab=vss}
C {asap7/cwire.sym} 300 600 0 0 {name=Cw4}
C {devices/lab_pin.sym} 300 570 0 0 {name=l41 lab=b0_3}
C {devices/lab_pin.sym} 300 630 0 0 {name=l42 lab=vss}
C {asap7/cap.sym} 300 720 0 0 {name=C4 value=0.0202f}
C {devices/lab_pin.sym} 300 690 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 300 750 0 0 {name=l44 lab=m0}
T {1 unit: c2 to c0 left out and replaced by their mean} 390 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 840 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 810 0 0 {name=l45 lab=m1}
C {devices/lab_pin.sym} 280 840 0 0 {name=l46 lab=u1}
C {devices/lab_pin.sym} 320 870 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 840 0 0 {name=l48 lab=vss}
T {4 fins: as bit 0, for 2 units} 390 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 600 0 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l49 lab=m1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l50 lab=vss}
C {asap7/nfet.sym} 600 120 0 0 {name=N9 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 620 90 0 0 {name=l51 lab=m1}
C {devices/lab_pin.sym} 580 120 0 0 {name=l52 lab=out}
C {devices/lab_pin.sym} 620 150 0 0 {name=l53 lab=m1}
C {devices/lab_pin.sym} 620 120 0 0 {name=l54 lab=vss}
T {5 fins: gate part of 2 units, rounded} 690 110 0 0 0.2 0.2 {}
C {asap7/cap.sym} 600 240 0 0 {name=C5 value=0.3322f}
C {devices/lab_pin.sym} 600 210 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 600 270 0 0 {name=l56 lab=b1_5}
T {2 units: 0.75 of the c5 copy of a tap unit} 690 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 360 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l57 lab=b1_5}
C {devices/lab_pin.sym} 580 360 0 0 {name=l58 lab=c5}
C {devices/lab_pin.sym} 620 390 0 0 {name=l59 lab=m1}
C {devices/lab_pin.sym} 620 360 0 0 {name=l60 lab=vss}
C {asap7/cwire.sym} 600 480 0 0 {name=Cw6}
C {devices/lab_pin.sym} 600 450 0 0 {name=l61 lab=b1_5}
C {devices/lab_pin.sym} 600 510 0 0 {name=l62 lab=vss}
C {asap7/cap.sym} 600 600 0 0 {name=C6 value=0.1676f}
C {devices/lab_pin.sym} 600 570 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 600 630 0 0 {name=l64 lab=b1_4}
T {2 units: 0.75 of the c4 copy of a tap unit} 690 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 720 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 690 0 0 {name=l65 lab=b1_4}
C {devices/lab_pin.sym} 580 720 0 0 {name=l66 lab=c4}
C {devices/lab_pin.sym} 620 750 0 0 {name=l67 lab=m1}
C {devices/lab_pin.sym} 620 720 0 0 {name=l68 lab=vss}
C {asap7/cwire.sym} 600 840 0 0 {name=Cw7}
C {devices/lab_pin.sym} 600 810 0 0 {name=l69 lab=b1_4}
C {devices/lab_pin.sym} 600 870 0 0 {name=l70 lab=vss}
C {asap7/cap.sym} 900 0 0 0 {name=C7 value=0.0852f}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 900 30 0 0 {name=l72 lab=b1_3}
T {2 units: 0.75 of the c3 copy of a tap unit} 990 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 120 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 90 0 0 {name=l73 lab=b1_3}
C {devices/lab_pin.sym} 880 120 0 0 {name=l74 lab=c3}
C {devices/lab_pin.sym} 920 150 0 0 {name=l75 lab=m1}
C {devices/lab_pin.sym} 920 120 0 0 {name=l76 lab=vss}
C {asap7/cwire.sym} 900 240 0 0 {name=Cw8}
C {devices/lab_pin.sym} 900 210 0 0 {name=l77 lab=b1_3}
C {devices/lab_pin.sym} 900 270 0 0 {name=l78 lab=vss}
C {asap7/cap.sym} 900 360 0 0 {name=C8 value=0.0404f}
C {devices/lab_pin.sym} 900 330 0 0 {name=l79 lab=out}
C {devices/lab_pin.sym} 900 390 0 0 {name=l80 lab=m1}
T {2 units: c2 to c0 left out and replaced by their mean} 990 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 480 0 0 {name=N13 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 920 450 0 0 {name=l81 lab=m2}
C {devices/lab_pin.sym} 880 480 0 0 {name=l82 lab=u2}
C {devices/lab_pin.sym} 920 510 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 920 480 0 0 {name=l84 lab=vss}
T {8 fins: as bit 0, for 4 units} 990 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 900 600 0 0 {name=Cw9}
C {devices/lab_pin.sym} 900 570 0 0 {name=l85 lab=m2}
C {devices/lab_pin.sym} 900 630 0 0 {name=l86 lab=vss}
C {asap7/nfet.sym} 900 720 0 0 {name=N14 model=nmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 920 690 0 0 {name=l87 lab=m2}
C {devices/lab_pin.sym} 880 720 0 0 {name=l88 lab=out}
C {devices/lab_pin.sym} 920 750 0 0 {name=l89 lab=m2}
C {devices/lab_pin.sym} 920 720 0 0 {name=l90 lab=vss}
T {9 fins: gate part of 4 units, rounded} 990 710 0 0 0.2 0.2 {}
C {asap7/cap.sym} 900 840 0 0 {name=C9 value=0.6644f}
C {devices/lab_pin.sym} 900 810 0 0 {name=l91 lab=out}
C {devices/lab_pin.sym} 900 870 0 0 {name=l92 lab=b2_5}
T {4 units: 1.5 of the c5 copy of a tap unit} 990 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l93 lab=b2_5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l94 lab=c5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l95 lab=m2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l96 lab=vss}
C {asap7/cwire.sym} 1200 120 0 0 {name=Cw10}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l97 lab=b2_5}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l98 lab=vss}
C {asap7/cap.sym} 1200 240 0 0 {name=C10 value=0.3352f}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l100 lab=b2_4}
T {4 units: 1.5 of the c4 copy of a tap unit} 1290 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 360 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l101 lab=b2_4}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l102 lab=c4}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l103 lab=m2}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l104 lab=vss}
C {asap7/cwire.sym} 1200 480 0 0 {name=Cw11}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l105 lab=b2_4}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l106 lab=vss}
C {asap7/cap.sym} 1200 600 0 0 {name=C11 value=0.1704f}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l107 lab=out}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l108 lab=b2_3}
T {4 units: 1.5 of the c3 copy of a tap unit} 1290 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 720 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l109 lab=b2_3}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l110 lab=c3}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l111 lab=m2}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l112 lab=vss}
C {asap7/cwire.sym} 1200 840 0 0 {name=Cw12}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l113 lab=b2_3}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l114 lab=vss}
C {asap7/cap.sym} 1500 0 0 0 {name=C12 value=0.0808f}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l115 lab=out}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l116 lab=m2}
T {4 units: c2 to c0 left out and replaced by their mean} 1590 -10 0 0 0.2 0.2 {}
