v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -500 -320 0 0 {name=p10 lab=d5}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=d4}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=d3}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=d2}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=d1}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=d0}
C {devices/opin.sym} -400 -220 0 0 {name=p9 lab=out}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: the rising edge through the loads sets the step} 90 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {2 fins: matches N1} 90 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 240 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=d0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 lab=db0}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=vdd}
T {local buffer: the load draws its kick from dl0 and not from the logic's buffer, whose drive set the step} 90 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 360 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=db0}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=d0}
C {devices/lab_pin.sym} 20 390 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 0 480 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=db0}
C {devices/lab_pin.sym} 20 510 0 0 {name=l19 lab=dl0}
C {devices/lab_pin.sym} 20 480 0 0 {name=l20 lab=vdd}
T {1 fin: one for every 4 load fins holds dl0 against the kick of the load} 90 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 lab=dl0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=db0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 720 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 690 0 0 {name=l25 lab=dl0}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 20 750 0 0 {name=l27 lab=dl0}
C {devices/lab_pin.sym} 20 720 0 0 {name=l28 lab=vdd}
T {bit 0: 2 fins, a load while dl0 is high; about 0.45 ps at tt} 90 710 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 840 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l29 lab=db0}
C {devices/lab_pin.sym} 0 870 0 0 {name=l30 lab=vss}
C {asap7/cwire.sym} 300 0 0 0 {name=Cw2}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l31 lab=dl0}
C {devices/lab_pin.sym} 300 30 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 300 120 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 90 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 280 120 0 0 {name=l34 lab=d1}
C {devices/lab_pin.sym} 320 150 0 0 {name=l35 lab=db1}
C {devices/lab_pin.sym} 320 120 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 300 240 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l37 lab=db1}
C {devices/lab_pin.sym} 280 240 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 240 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} 300 360 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 280 360 0 0 {name=l42 lab=db1}
C {devices/lab_pin.sym} 320 390 0 0 {name=l43 lab=dl1}
C {devices/lab_pin.sym} 320 360 0 0 {name=l44 lab=vdd}
T {1 fin: one for every 4 load fins holds dl1 against the kick of the load} 390 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 480 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 450 0 0 {name=l45 lab=dl1}
C {devices/lab_pin.sym} 280 480 0 0 {name=l46 lab=db1}
C {devices/lab_pin.sym} 320 510 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 480 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 300 600 0 0 {name=N12 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 570 0 0 {name=l49 lab=dl1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 lab=out}
C {devices/lab_pin.sym} 320 630 0 0 {name=l51 lab=dl1}
C {devices/lab_pin.sym} 320 600 0 0 {name=l52 lab=vdd}
T {bit 1: 2 units in one device} 390 590 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 720 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 690 0 0 {name=l53 lab=db1}
C {devices/lab_pin.sym} 300 750 0 0 {name=l54 lab=vss}
C {asap7/cwire.sym} 300 840 0 0 {name=Cw4}
C {devices/lab_pin.sym} 300 810 0 0 {name=l55 lab=dl1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l58 lab=d2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l59 lab=db2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l60 lab=vdd}
C {asap7/nfet.sym} 600 120 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 90 0 0 {name=l61 lab=db2}
C {devices/lab_pin.sym} 580 120 0 0 {name=l62 lab=d2}
C {devices/lab_pin.sym} 620 150 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 120 0 0 {name=l64 lab=vss}
C {asap7/pfet.sym} 600 240 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 210 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 580 240 0 0 {name=l66 lab=db2}
C {devices/lab_pin.sym} 620 270 0 0 {name=l67 lab=dl2}
C {devices/lab_pin.sym} 620 240 0 0 {name=l68 lab=vdd}
T {2 fins: one for every 4 load fins holds dl2 against the kick of the load} 690 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 360 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l69 lab=dl2}
C {devices/lab_pin.sym} 580 360 0 0 {name=l70 lab=db2}
C {devices/lab_pin.sym} 620 390 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 360 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 600 480 0 0 {name=N17 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 620 450 0 0 {name=l73 lab=dl2}
C {devices/lab_pin.sym} 580 480 0 0 {name=l74 lab=out}
C {devices/lab_pin.sym} 620 510 0 0 {name=l75 lab=dl2}
C {devices/lab_pin.sym} 620 480 0 0 {name=l76 lab=vdd}
T {bit 2: 4 units in one device} 690 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 600 600 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 570 0 0 {name=l77 lab=db2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l78 lab=vss}
C {asap7/cwire.sym} 600 720 0 0 {name=Cw6}
C {devices/lab_pin.sym} 600 690 0 0 {name=l79 lab=dl2}
C {devices/lab_pin.sym} 600 750 0 0 {name=l80 lab=vss}
C {asap7/pfet.sym} 600 840 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 810 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 580 840 0 0 {name=l82 lab=d3}
C {devices/lab_pin.sym} 620 870 0 0 {name=l83 lab=db3}
C {devices/lab_pin.sym} 620 840 0 0 {name=l84 lab=vdd}
C {asap7/nfet.sym} 900 0 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l85 lab=db3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l86 lab=d3}
C {devices/lab_pin.sym} 920 30 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l88 lab=vss}
C {asap7/pfet.sym} 900 120 0 0 {name=N20 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 90 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 880 120 0 0 {name=l90 lab=db3}
C {devices/lab_pin.sym} 920 150 0 0 {name=l91 lab=dl3}
C {devices/lab_pin.sym} 920 120 0 0 {name=l92 lab=vdd}
T {4 fins: one for every 4 load fins holds dl3 against the kick of the load} 990 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 240 0 0 {name=N21 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 210 0 0 {name=l93 lab=dl3}
C {devices/lab_pin.sym} 880 240 0 0 {name=l94 lab=db3}
C {devices/lab_pin.sym} 920 270 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 920 240 0 0 {name=l96 lab=vss}
C {asap7/pfet.sym} 900 360 0 0 {name=N22 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 920 330 0 0 {name=l97 lab=dl3}
C {devices/lab_pin.sym} 880 360 0 0 {name=l98 lab=out}
C {devices/lab_pin.sym} 920 390 0 0 {name=l99 lab=dl3}
C {devices/lab_pin.sym} 920 360 0 0 {name=l100 lab=vdd}
T {bit 3: 8 units in one device} 990 350 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 900 480 0 0 {name=Cw7}
C {devices/lab_pin.sym} 900 450 0 0 {name=l101 lab=db3}
C {devices/lab_pin.sym} 900 510 0 0 {name=l102 lab=vss}
C {asap7/cwire.sym} 900 600 0 0 {name=Cw8}
C {devices/lab_pin.sym} 900 570 0 0 {name=l103 lab=dl3}
C {devices/lab_pin.sym} 900 630 0 0 {name=l104 lab=vss}
C {asap7/pfet.sym} 900 720 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 690 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 880 720 0 0 {name=l106 lab=d4}
C {devices/lab_pin.sym} 920 750 0 0 {name=l107 lab=db4}
C {devices/lab_pin.sym} 920 720 0 0 {name=l108 lab=vdd}
C {asap7/nfet.sym} 900 840 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 810 0 0 {name=l109 lab=db4}
C {devices/lab_pin.sym} 880 840 0 0 {name=l110 lab=d4}
C {devices/lab_pin.sym} 920 870 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 840 0 0 {name=l112 lab=vss}
C {asap7/pfet.sym} 1200 0 0 0 {name=N25 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l114 lab=db4}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l115 lab=dl4}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l116 lab=vdd}
T {8 fins: one for every 4 load fins holds dl4 against the kick of the load} 1290 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 120 0 0 {name=N26 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l117 lab=dl4}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l118 lab=db4}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l120 lab=vss}
C {asap7/pfet.sym} 1200 240 0 0 {name=N27 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l121 lab=dl4}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l122 lab=out}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l123 lab=dl4}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l124 lab=vdd}
T {bit 4: 16 units in one device} 1290 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 360 0 0 {name=Cw9}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l125 lab=db4}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l126 lab=vss}
C {asap7/cwire.sym} 1200 480 0 0 {name=Cw10}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l127 lab=dl4}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l128 lab=vss}
C {asap7/pfet.sym} 1500 0 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l130 lab=d5}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l131 lab=db5}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l132 lab=vdd}
C {asap7/nfet.sym} 1500 120 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l133 lab=db5}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l134 lab=d5}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 1500 240 0 0 {name=N30 model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 1520 210 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l138 lab=db5}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l139 lab=dl5}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l140 lab=vdd}
T {16 fins: one for every 4 load fins holds dl5 against the kick of the load} 1590 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 360 0 0 {name=N31 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l141 lab=dl5}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l142 lab=db5}
C {devices/lab_pin.sym} 1520 390 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l144 lab=vss}
C {asap7/pfet.sym} 1500 480 0 0 {name=N32 model=pmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l145 lab=dl5}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l146 lab=out}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l147 lab=dl5}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l148 lab=vdd}
T {bit 5: 32 units in one device, which doubles the range to cover the set-point spread of 15 mV mismatch} 1590 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1500 600 0 0 {name=Cw11}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l149 lab=db5}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l150 lab=vss}
C {asap7/cwire.sym} 1500 720 0 0 {name=Cw12}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l151 lab=dl5}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l152 lab=vss}
