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
C {asap7/nfet.sym} 0 250 0 0 {name=N3 model=nmos_lvt l=20n nfin=49}
C {devices/lab_pin.sym} 20 220 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 20 280 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 lab=vss}
T {49 fins gate load: 44 fewer than before the junctions, which paid for the drains on the node (about 1.5 fF) and the off switches' drains behind their capacitors (about 1.9 fF) and keeps the top band 3 % over 4.8 GHz at ss 105 C with a load that tracks the corner} 90 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 350 0 0 {name=N4 model=pmos_lvt l=20n nfin=49}
C {devices/lab_pin.sym} 20 320 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 350 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 20 380 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l16 lab=vdd}
T {49 fins: the PMOS half of the fixed load, keeps rise and fall alike} 90 340 0 0 0.2 0.2 {}
C {asap7/cap.sym} 700 20 0 0 {name=C1 value=0.661f}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 700 50 0 0 {name=l18 lab=m0}
T {bit 0: 1.04 times the step of the binary sizes before the junctions, counted with the wire and the switch's 1-fin drain junction in series while the switch is off} 790 10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l19 lab=m0}
C {devices/lab_pin.sym} 680 100 0 0 {name=l20 lab=c0}
C {devices/lab_pin.sym} 720 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l22 lab=vss}
T {1 fin: same on-resistance times capacitance for every bit, and each fin puts about 30 aF of junction on the plate} 790 90 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 100 0 0 {name=Cw1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l23 lab=m0}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l24 lab=vss}
C {asap7/cap.sym} 700 240 0 0 {name=C2 value=1.198f}
C {devices/lab_pin.sym} 700 210 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 700 270 0 0 {name=l26 lab=m1}
T {bit 1: 1.04 times the step of the binary sizes before the junctions, counted with the wire and the switch's 2-fin drain junction in series while the switch is off} 790 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 320 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 290 0 0 {name=l27 lab=m1}
C {devices/lab_pin.sym} 680 320 0 0 {name=l28 lab=c1}
C {devices/lab_pin.sym} 720 350 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 720 320 0 0 {name=l30 lab=vss}
T {2 fins: same on-resistance times capacitance for every bit, and each fin puts about 30 aF of junction on the plate} 790 310 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 320 0 0 {name=Cw2}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l31 lab=m1}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l32 lab=vss}
C {asap7/cap.sym} 700 460 0 0 {name=C3 value=2.276f}
C {devices/lab_pin.sym} 700 430 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 700 490 0 0 {name=l34 lab=m2}
T {bit 2: 1.04 times the step of the binary sizes before the junctions, counted with the wire and the switch's 4-fin drain junction in series while the switch is off} 790 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 540 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 720 510 0 0 {name=l35 lab=m2}
C {devices/lab_pin.sym} 680 540 0 0 {name=l36 lab=c2}
C {devices/lab_pin.sym} 720 570 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 720 540 0 0 {name=l38 lab=vss}
T {4 fins: same on-resistance times capacitance for every bit, and each fin puts about 30 aF of junction on the plate} 790 530 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 540 0 0 {name=Cw3}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l39 lab=m2}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l40 lab=vss}
C {asap7/cap.sym} 700 680 0 0 {name=C4 value=4.429f}
C {devices/lab_pin.sym} 700 650 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 700 710 0 0 {name=l42 lab=m3}
T {bit 3: 1.04 times the step of the binary sizes before the junctions, counted with the wire and the switch's 8-fin drain junction in series while the switch is off} 790 670 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 760 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 720 730 0 0 {name=l43 lab=m3}
C {devices/lab_pin.sym} 680 760 0 0 {name=l44 lab=c3}
C {devices/lab_pin.sym} 720 790 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 720 760 0 0 {name=l46 lab=vss}
T {8 fins: same on-resistance times capacitance for every bit, and each fin puts about 30 aF of junction on the plate} 790 750 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 760 0 0 {name=Cw4}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l47 lab=m3}
C {devices/lab_pin.sym} 1200 790 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 700 900 0 0 {name=C5 value=8.73f}
C {devices/lab_pin.sym} 700 870 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 700 930 0 0 {name=l50 lab=m4}
T {bit 4: 1.04 times the step of the binary sizes before the junctions, counted with the wire and the switch's 16-fin drain junction in series while the switch is off} 790 890 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 980 0 0 {name=N9 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 720 950 0 0 {name=l51 lab=m4}
C {devices/lab_pin.sym} 680 980 0 0 {name=l52 lab=c4}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 980 0 0 {name=l54 lab=vss}
T {16 fins: same on-resistance times capacitance for every bit, and each fin puts about 30 aF of junction on the plate} 790 970 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 980 0 0 {name=Cw5}
C {devices/lab_pin.sym} 1200 950 0 0 {name=l55 lab=m4}
C {devices/lab_pin.sym} 1200 1010 0 0 {name=l56 lab=vss}
C {asap7/cap.sym} 700 1120 0 0 {name=C6 value=17.328f}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l58 lab=m5}
T {bit 5: 1.04 times the step of the binary sizes before the junctions, counted with the wire and the switch's 32-fin drain junction in series while the switch is off} 790 1110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1200 0 0 {name=N10 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l59 lab=m5}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l60 lab=c5}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l62 lab=vss}
T {32 fins: same on-resistance times capacitance for every bit, and each fin puts about 30 aF of junction on the plate} 790 1190 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1200 1200 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l63 lab=m5}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l64 lab=vss}
C {asap7/res.sym} 1500 100 0 0 {name=R1 value=7.80meg}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l65 lab=m0}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l66 lab=h0}
C {asap7/pfet.sym} 1600 100 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l68 lab=c0}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l69 lab=h0}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l70 lab=vdd}
C {asap7/res.sym} 1800 100 0 0 {name=R2 value=7.80meg}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l71 lab=m0}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l72 lab=g0}
C {asap7/pfet.sym} 1900 100 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l73 lab=vring}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l74 lab=c0}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l75 lab=g0}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l76 lab=vdd}
T {hold of m0: two 7.80meg halves, scaled by 1/C with the plate's 0.661 fF, wire and switch junction, for about 3.3 ns at tt and 2 to 5 ns over the corners} 2000 90 0 0 0.2 0.2 {}
C {asap7/res.sym} 1500 320 0 0 {name=R3 value=4.67meg}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l77 lab=m1}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l78 lab=h1}
C {asap7/pfet.sym} 1600 320 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l80 lab=c1}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l81 lab=h1}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l82 lab=vdd}
C {asap7/res.sym} 1800 320 0 0 {name=R4 value=4.67meg}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l83 lab=m1}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l84 lab=g1}
C {asap7/pfet.sym} 1900 320 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l85 lab=vring}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l86 lab=c1}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l87 lab=g1}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l88 lab=vdd}
T {hold of m1: two 4.67meg halves, scaled by 1/C with the plate's 1.198 fF, wire and switch junction, for about 3.3 ns at tt and 2 to 5 ns over the corners} 2000 310 0 0 0.2 0.2 {}
C {asap7/res.sym} 1500 540 0 0 {name=R5 value=2.56meg}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l89 lab=m2}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l90 lab=h2}
C {asap7/pfet.sym} 1600 540 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l92 lab=c2}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l93 lab=h2}
C {devices/lab_pin.sym} 1620 540 0 0 {name=l94 lab=vdd}
C {asap7/res.sym} 1800 540 0 0 {name=R6 value=2.56meg}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l95 lab=m2}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l96 lab=g2}
C {asap7/pfet.sym} 1900 540 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 510 0 0 {name=l97 lab=vring}
C {devices/lab_pin.sym} 1880 540 0 0 {name=l98 lab=c2}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l99 lab=g2}
C {devices/lab_pin.sym} 1920 540 0 0 {name=l100 lab=vdd}
T {hold of m2: two 2.56meg halves, scaled by 1/C with the plate's 2.276 fF, wire and switch junction, for about 3.3 ns at tt and 2 to 5 ns over the corners} 2000 530 0 0 0.2 0.2 {}
C {asap7/res.sym} 1500 760 0 0 {name=R7 value=1.34meg}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l101 lab=m3}
C {devices/lab_pin.sym} 1500 790 0 0 {name=l102 lab=h3}
C {asap7/pfet.sym} 1600 760 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l104 lab=c3}
C {devices/lab_pin.sym} 1620 790 0 0 {name=l105 lab=h3}
C {devices/lab_pin.sym} 1620 760 0 0 {name=l106 lab=vdd}
C {asap7/res.sym} 1800 760 0 0 {name=R8 value=1.34meg}
C {devices/lab_pin.sym} 1800 730 0 0 {name=l107 lab=m3}
C {devices/lab_pin.sym} 1800 790 0 0 {name=l108 lab=g3}
C {asap7/pfet.sym} 1900 760 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l109 lab=vring}
C {devices/lab_pin.sym} 1880 760 0 0 {name=l110 lab=c3}
C {devices/lab_pin.sym} 1920 790 0 0 {name=l111 lab=g3}
C {devices/lab_pin.sym} 1920 760 0 0 {name=l112 lab=vdd}
T {hold of m3: two 1.34meg halves, scaled by 1/C with the plate's 4.429 fF, wire and switch junction, for about 3.3 ns at tt and 2 to 5 ns over the corners} 2000 750 0 0 0.2 0.2 {}
C {asap7/res.sym} 1500 980 0 0 {name=R9 value=687k}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l113 lab=m4}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l114 lab=h4}
C {asap7/pfet.sym} 1600 980 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l116 lab=c4}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l117 lab=h4}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l118 lab=vdd}
C {asap7/res.sym} 1800 980 0 0 {name=R10 value=687k}
C {devices/lab_pin.sym} 1800 950 0 0 {name=l119 lab=m4}
C {devices/lab_pin.sym} 1800 1010 0 0 {name=l120 lab=g4}
C {asap7/pfet.sym} 1900 980 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 950 0 0 {name=l121 lab=vring}
C {devices/lab_pin.sym} 1880 980 0 0 {name=l122 lab=c4}
C {devices/lab_pin.sym} 1920 1010 0 0 {name=l123 lab=g4}
C {devices/lab_pin.sym} 1920 980 0 0 {name=l124 lab=vdd}
T {hold of m4: two 687k halves, scaled by 1/C with the plate's 8.73 fF, wire and switch junction, for about 3.3 ns at tt and 2 to 5 ns over the corners} 2000 970 0 0 0.2 0.2 {}
C {asap7/res.sym} 1500 1200 0 0 {name=R11 value=338k}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l125 lab=m5}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l126 lab=h5}
C {asap7/pfet.sym} 1600 1200 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l128 lab=c5}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l129 lab=h5}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l130 lab=vdd}
C {asap7/res.sym} 1800 1200 0 0 {name=R12 value=338k}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l131 lab=m5}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l132 lab=g5}
C {asap7/pfet.sym} 1900 1200 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l133 lab=vring}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l134 lab=c5}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l135 lab=g5}
C {devices/lab_pin.sym} 1920 1200 0 0 {name=l136 lab=vdd}
T {hold of m5: two 338k halves, scaled by 1/C with the plate's 17.328 fF, wire and switch junction, for about 3.3 ns at tt and 2 to 5 ns over the corners} 2000 1190 0 0 0.2 0.2 {}
T {Hold PMOS, 1 fin: on only while the bit is off, so an on switch draws no current through the hold} 1500 -60 0 0 0.2 0.2 {}
T {Half of each hold goes to vring: a released plate's charge returns through the ring node, about half of it into vring, so a hold to vdd alone takes current off the header and speeds the ring while the plate charges (3.7 ps a reference cycle of drift at tt and 10.5 at ss from 5 to 20 ns after a band change)} 1500 -30 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 1500 1380 0 0 {name=s1 only_toplevel=false value=".ic v(m0)=\{vdd\} v(m1)=\{vdd\} v(m2)=\{vdd\} v(m3)=\{vdd\} v(m4)=\{vdd\} v(m5)=\{vdd\}"}
T {Starts every plate at vdd, where the hold keeps the plate of an idle stage, for decks that skip the operating point; an on switch empties its plate within picoseconds} 1500 1450 0 0 0.2 0.2 {}
