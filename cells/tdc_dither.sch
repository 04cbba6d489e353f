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
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=u2}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=u1}
C {devices/ipin.sym} -400 -200 0 0 {name=p10 lab=u0}
C {devices/opin.sym} -400 -180 0 0 {name=p11 lab=out}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pre}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {4 fins: the most that p5 may carry, as the stop path holds a copy of this cell} 90 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=pre}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
C {asap7/cwire.sym} 0 240 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l9 lab=pre}
C {devices/lab_pin.sym} 0 270 0 0 {name=l10 lab=vss}
C {asap7/pfet.sym} 0 360 0 0 {name=N3 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l12 lab=pre}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 20 360 0 0 {name=l14 lab=vdd}
T {8 fins: steps the drive up to the start driver} 90 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 480 0 0 {name=N4 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} -20 480 0 0 {name=l16 lab=pre}
C {devices/lab_pin.sym} 20 510 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l18 lab=vss}
C {asap7/cwire.sym} 0 600 0 0 {name=Cw2}
C {devices/lab_pin.sym} 0 570 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 0 630 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 0 720 0 0 {name=N5 model=pmos_lvt l=20n nfin=13}
C {devices/lab_pin.sym} 20 690 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 0 {name=l22 lab=mid}
C {devices/lab_pin.sym} 20 750 0 0 {name=l23 lab=loaded}
C {devices/lab_pin.sym} 20 720 0 0 {name=l24 lab=vdd}
T {13 fins: 6.5 times a tap driver. A unit switched through its source, drain and pass gate counts about 0.8 of a tap unit, because its overlap and fringe stay on, so a unit here is 1/8 LSB} 90 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 840 0 0 {name=N6 model=nmos_lvt l=20n nfin=13}
C {devices/lab_pin.sym} 20 810 0 0 {name=l25 lab=loaded}
C {devices/lab_pin.sym} -20 840 0 0 {name=l26 lab=mid}
C {devices/lab_pin.sym} 20 870 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 840 0 0 {name=l28 lab=vss}
T {13 fins: matches the PMOS above} 90 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 0 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l29 lab=loaded}
C {devices/lab_pin.sym} 300 30 0 0 {name=l30 lab=vss}
C {asap7/nfet.sym} 300 120 0 0 {name=N7 model=nmos_lvt l=20n nfin=140}
C {devices/lab_pin.sym} 320 90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 120 0 0 {name=l32 lab=loaded}
C {devices/lab_pin.sym} 320 150 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 320 120 0 0 {name=l34 lab=vss}
T {28 tap units held on: loaded falls at about the rate of a mean tap edge, so its delay follows the band as a tap's does} 390 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 240 0 0 {name=N8 model=pmos_lvt l=20n nfin=140}
C {devices/lab_pin.sym} 320 210 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 280 240 0 0 {name=l36 lab=loaded}
C {devices/lab_pin.sym} 320 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 240 0 0 {name=l38 lab=vdd}
C {asap7/cap.sym} 300 360 0 0 {name=C1 value=12.404f}
C {devices/lab_pin.sym} 300 330 0 0 {name=l39 lab=loaded}
C {devices/lab_pin.sym} 300 390 0 0 {name=l40 lab=f_5}
C {asap7/nfet.sym} 300 480 0 0 {name=N9 model=nmos_lvt l=20n nfin=28}
C {devices/lab_pin.sym} 320 450 0 0 {name=l41 lab=f_5}
C {devices/lab_pin.sym} 280 480 0 0 {name=l42 lab=c5}
C {devices/lab_pin.sym} 320 510 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 480 0 0 {name=l44 lab=vss}
T {switch fins in proportion to the caps, as in the taps} 390 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 600 0 0 {name=Cw4}
C {devices/lab_pin.sym} 300 570 0 0 {name=l45 lab=f_5}
C {devices/lab_pin.sym} 300 630 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 300 720 0 0 {name=C2 value=6.258f}
C {devices/lab_pin.sym} 300 690 0 0 {name=l47 lab=loaded}
C {devices/lab_pin.sym} 300 750 0 0 {name=l48 lab=f_4}
C {asap7/nfet.sym} 300 840 0 0 {name=N10 model=nmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 320 810 0 0 {name=l49 lab=f_4}
C {devices/lab_pin.sym} 280 840 0 0 {name=l50 lab=c4}
C {devices/lab_pin.sym} 320 870 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 840 0 0 {name=l52 lab=vss}
C {asap7/cwire.sym} 600 0 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l53 lab=f_4}
C {devices/lab_pin.sym} 600 30 0 0 {name=l54 lab=vss}
C {asap7/cap.sym} 600 120 0 0 {name=C3 value=3.1836f}
C {devices/lab_pin.sym} 600 90 0 0 {name=l55 lab=loaded}
C {devices/lab_pin.sym} 600 150 0 0 {name=l56 lab=f_3}
C {asap7/nfet.sym} 600 240 0 0 {name=N11 model=nmos_lvt l=20n nfin=7}
C {devices/lab_pin.sym} 620 210 0 0 {name=l57 lab=f_3}
C {devices/lab_pin.sym} 580 240 0 0 {name=l58 lab=c3}
C {devices/lab_pin.sym} 620 270 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 240 0 0 {name=l60 lab=vss}
C {asap7/cwire.sym} 600 360 0 0 {name=Cw6}
C {devices/lab_pin.sym} 600 330 0 0 {name=l61 lab=f_3}
C {devices/lab_pin.sym} 600 390 0 0 {name=l62 lab=vss}
C {asap7/cap.sym} 600 480 0 0 {name=C4 value=1.6447f}
C {devices/lab_pin.sym} 600 450 0 0 {name=l63 lab=loaded}
C {devices/lab_pin.sym} 600 510 0 0 {name=l64 lab=f_2}
C {asap7/nfet.sym} 600 600 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 570 0 0 {name=l65 lab=f_2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l66 lab=c2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l68 lab=vss}
C {asap7/cwire.sym} 600 720 0 0 {name=Cw7}
C {devices/lab_pin.sym} 600 690 0 0 {name=l69 lab=f_2}
C {devices/lab_pin.sym} 600 750 0 0 {name=l70 lab=vss}
C {asap7/cap.sym} 600 840 0 0 {name=C5 value=0.686f}
C {devices/lab_pin.sym} 600 810 0 0 {name=l71 lab=loaded}
C {devices/lab_pin.sym} 600 870 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=N13 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l74 lab=loaded}
C {devices/lab_pin.sym} 920 30 0 0 {name=l75 lab=inverted}
C {devices/lab_pin.sym} 920 0 0 0 {name=l76 lab=vdd}
T {8 + 2 fins: switches early in the fall of loaded, as the flop's input PMOS does on a tap. Without it the span ran 20 % wider at ss than at ff} 990 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 120 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 90 0 0 {name=l77 lab=inverted}
C {devices/lab_pin.sym} 880 120 0 0 {name=l78 lab=loaded}
C {devices/lab_pin.sym} 920 150 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 120 0 0 {name=l80 lab=vss}
C {asap7/cwire.sym} 900 240 0 0 {name=Cw8}
C {devices/lab_pin.sym} 900 210 0 0 {name=l81 lab=inverted}
C {devices/lab_pin.sym} 900 270 0 0 {name=l82 lab=vss}
C {asap7/pfet.sym} 900 360 0 0 {name=N15 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 330 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 880 360 0 0 {name=l84 lab=inverted}
C {devices/lab_pin.sym} 920 390 0 0 {name=l85 lab=out}
C {devices/lab_pin.sym} 920 360 0 0 {name=l86 lab=vdd}
T {4 fins: out gives the trim an edge of its own, because the trim stage turns a slower input edge into about 2.4 times the delay} 990 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 480 0 0 {name=N16 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 920 450 0 0 {name=l87 lab=out}
C {devices/lab_pin.sym} 880 480 0 0 {name=l88 lab=inverted}
C {devices/lab_pin.sym} 920 510 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 920 480 0 0 {name=l90 lab=vss}
C {asap7/pfet.sym} 900 600 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l92 lab=u0}
C {devices/lab_pin.sym} 920 630 0 0 {name=l93 lab=un0}
C {devices/lab_pin.sym} 920 600 0 0 {name=l94 lab=vdd}
T {2 fins: local driver, one fin for every 2.5 gate-load fins, holds un0 against the kick of the loads} 990 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 720 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 690 0 0 {name=l95 lab=un0}
C {devices/lab_pin.sym} 880 720 0 0 {name=l96 lab=u0}
C {devices/lab_pin.sym} 920 750 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 920 720 0 0 {name=l98 lab=vss}
C {asap7/pfet.sym} 900 840 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 810 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 880 840 0 0 {name=l100 lab=un0}
C {devices/lab_pin.sym} 920 870 0 0 {name=l101 lab=up0}
C {devices/lab_pin.sym} 920 840 0 0 {name=l102 lab=vdd}
C {asap7/nfet.sym} 1200 0 0 0 {name=N20 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l103 lab=up0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l104 lab=un0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l106 lab=vss}
C {asap7/cwire.sym} 1200 120 0 0 {name=Cw9}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l107 lab=un0}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l108 lab=vss}
C {asap7/cwire.sym} 1200 240 0 0 {name=Cw10}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l109 lab=up0}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l110 lab=vss}
C {asap7/nfet.sym} 1200 360 0 0 {name=N21 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l111 lab=un0}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l112 lab=loaded}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l113 lab=un0}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l114 lab=vss}
T {5 fins: NMOS gate part of 1 tap unit, a load while un0 is low} 1290 350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 480 0 0 {name=N22 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l115 lab=up0}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l116 lab=loaded}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l117 lab=up0}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l118 lab=vdd}
T {5 fins: the PMOS gate part, a load while up0 is high} 1290 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l119 lab=loaded}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l120 lab=up0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l121 lab=a0}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l122 lab=vss}
T {1 + 1 fins: passes the bank copy while u0 is high. Off, it isolates a0 at any level, so the bit keeps no state from one pulse to the next. A larger pass gate adds junction that does not follow the band} 1290 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 720 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l123 lab=loaded}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l124 lab=un0}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l125 lab=a0}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l126 lab=vdd}
C {asap7/cwire.sym} 1200 840 0 0 {name=Cw11}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l127 lab=a0}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l128 lab=vss}
C {asap7/cap.sym} 1500 0 0 0 {name=C6 value=0.443f}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l129 lab=a0}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l130 lab=b0_5}
T {1 unit of c5, as in tap 0} 1590 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 120 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l131 lab=b0_5}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l132 lab=c5}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l134 lab=vss}
T {1 fin: switch of c5 as in tap 0} 1590 110 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1500 240 0 0 {name=Cw12}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l135 lab=b0_5}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l136 lab=vss}
C {asap7/cap.sym} 1500 360 0 0 {name=C7 value=0.2235f}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l137 lab=a0}
C {devices/lab_pin.sym} 1500 390 0 0 {name=l138 lab=b0_4}
T {1 unit of c4, as in tap 0} 1590 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 480 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l139 lab=b0_4}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l140 lab=c4}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l142 lab=vss}
T {1 fin: switch of c4 as in tap 0} 1590 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1500 600 0 0 {name=Cw13}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l143 lab=b0_4}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l144 lab=vss}
C {asap7/cap.sym} 1500 720 0 0 {name=C8 value=0.1137f}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l145 lab=a0}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l146 lab=b0_3}
T {1 unit of c3, as in tap 0} 1590 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 840 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l147 lab=b0_3}
C {devices/lab_pin.sym} 1480 840 0 0 {name=l148 lab=c3}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1520 840 0 0 {name=l150 lab=vss}
T {1 fin: switch of c3 as in tap 0} 1590 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1800 0 0 0 {name=Cw14}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l151 lab=b0_3}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l152 lab=vss}
C {asap7/cap.sym} 1800 120 0 0 {name=C9 value=0.05874f}
C {devices/lab_pin.sym} 1800 90 0 0 {name=l153 lab=a0}
C {devices/lab_pin.sym} 1800 150 0 0 {name=l154 lab=b0_2}
T {1 unit of c2, as in tap 0} 1890 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 240 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l155 lab=b0_2}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l156 lab=c2}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l158 lab=vss}
T {1 fin: switch of c2 as in tap 0} 1890 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1800 360 0 0 {name=Cw15}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l159 lab=b0_2}
C {devices/lab_pin.sym} 1800 390 0 0 {name=l160 lab=vss}
C {asap7/cap.sym} 1800 480 0 0 {name=C10 value=0.0245f}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l161 lab=a0}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l162 lab=vss}
T {mean of c1 and c0, as in the taps} 1890 470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 600 0 0 {name=N29 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l164 lab=u1}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l165 lab=un1}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l166 lab=vdd}
T {4 fins: as bit 0} 1890 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1800 720 0 0 {name=N30 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l167 lab=un1}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l168 lab=u1}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l170 lab=vss}
C {asap7/pfet.sym} 1800 840 0 0 {name=N31 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1780 840 0 0 {name=l172 lab=un1}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l173 lab=up1}
C {devices/lab_pin.sym} 1820 840 0 0 {name=l174 lab=vdd}
C {asap7/nfet.sym} 2100 0 0 0 {name=N32 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l175 lab=up1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l176 lab=un1}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l178 lab=vss}
C {asap7/cwire.sym} 2100 120 0 0 {name=Cw16}
C {devices/lab_pin.sym} 2100 90 0 0 {name=l179 lab=un1}
C {devices/lab_pin.sym} 2100 150 0 0 {name=l180 lab=vss}
C {asap7/cwire.sym} 2100 240 0 0 {name=Cw17}
C {devices/lab_pin.sym} 2100 210 0 0 {name=l181 lab=up1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l182 lab=vss}
C {asap7/nfet.sym} 2100 360 0 0 {name=N33 model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l183 lab=un1}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l184 lab=loaded}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l185 lab=un1}
C {devices/lab_pin.sym} 2120 360 0 0 {name=l186 lab=vss}
T {10 fins: NMOS gate part of 2 tap units, a load while un1 is low} 2190 350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 480 0 0 {name=N34 model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l187 lab=up1}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l188 lab=loaded}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l189 lab=up1}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l190 lab=vdd}
T {10 fins: the PMOS gate part, a load while up1 is high} 2190 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 600 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l191 lab=loaded}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l192 lab=up1}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l193 lab=a1}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l194 lab=vss}
T {2 + 2 fins: as bit 0, in proportion to the units} 2190 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 720 0 0 {name=N36 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l195 lab=loaded}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l196 lab=un1}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l197 lab=a1}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l198 lab=vdd}
C {asap7/cwire.sym} 2100 840 0 0 {name=Cw18}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l199 lab=a1}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l200 lab=vss}
C {asap7/cap.sym} 2400 0 0 0 {name=C11 value=0.886f}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l201 lab=a1}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l202 lab=b1_5}
T {2 units of c5, as in tap 1} 2490 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 120 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l203 lab=b1_5}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l204 lab=c5}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l206 lab=vss}
T {2 fins: switch of c5 as in tap 1} 2490 110 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2400 240 0 0 {name=Cw19}
C {devices/lab_pin.sym} 2400 210 0 0 {name=l207 lab=b1_5}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l208 lab=vss}
C {asap7/cap.sym} 2400 360 0 0 {name=C12 value=0.447f}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l209 lab=a1}
C {devices/lab_pin.sym} 2400 390 0 0 {name=l210 lab=b1_4}
T {2 units of c4, as in tap 1} 2490 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 480 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l211 lab=b1_4}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l212 lab=c4}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l214 lab=vss}
T {1 fin: switch of c4 as in tap 1} 2490 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2400 600 0 0 {name=Cw20}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l215 lab=b1_4}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l216 lab=vss}
C {asap7/cap.sym} 2400 720 0 0 {name=C13 value=0.2274f}
C {devices/lab_pin.sym} 2400 690 0 0 {name=l217 lab=a1}
C {devices/lab_pin.sym} 2400 750 0 0 {name=l218 lab=b1_3}
T {2 units of c3, as in tap 1} 2490 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 840 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l219 lab=b1_3}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l220 lab=c3}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 2420 840 0 0 {name=l222 lab=vss}
T {1 fin: switch of c3 as in tap 1} 2490 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2700 0 0 0 {name=Cw21}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l223 lab=b1_3}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l224 lab=vss}
C {asap7/cap.sym} 2700 120 0 0 {name=C14 value=0.11748f}
C {devices/lab_pin.sym} 2700 90 0 0 {name=l225 lab=a1}
C {devices/lab_pin.sym} 2700 150 0 0 {name=l226 lab=b1_2}
T {2 units of c2, as in tap 1} 2790 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 240 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2720 210 0 0 {name=l227 lab=b1_2}
C {devices/lab_pin.sym} 2680 240 0 0 {name=l228 lab=c2}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 2720 240 0 0 {name=l230 lab=vss}
T {1 fin: switch of c2 as in tap 1} 2790 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2700 360 0 0 {name=Cw22}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l231 lab=b1_2}
C {devices/lab_pin.sym} 2700 390 0 0 {name=l232 lab=vss}
C {asap7/cap.sym} 2700 480 0 0 {name=C15 value=0.049f}
C {devices/lab_pin.sym} 2700 450 0 0 {name=l233 lab=a1}
C {devices/lab_pin.sym} 2700 510 0 0 {name=l234 lab=vss}
T {mean of c1 and c0, as in the taps} 2790 470 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2700 600 0 0 {name=N41 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l236 lab=u2}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l237 lab=un2}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l238 lab=vdd}
T {8 fins: as bit 0} 2790 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2700 720 0 0 {name=N42 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 2720 690 0 0 {name=l239 lab=un2}
C {devices/lab_pin.sym} 2680 720 0 0 {name=l240 lab=u2}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l242 lab=vss}
C {asap7/pfet.sym} 2700 840 0 0 {name=N43 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 2720 810 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2680 840 0 0 {name=l244 lab=un2}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l245 lab=up2}
C {devices/lab_pin.sym} 2720 840 0 0 {name=l246 lab=vdd}
C {asap7/nfet.sym} 3000 0 0 0 {name=N44 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l247 lab=up2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l248 lab=un2}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l249 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l250 lab=vss}
C {asap7/cwire.sym} 3000 120 0 0 {name=Cw23}
C {devices/lab_pin.sym} 3000 90 0 0 {name=l251 lab=un2}
C {devices/lab_pin.sym} 3000 150 0 0 {name=l252 lab=vss}
C {asap7/cwire.sym} 3000 240 0 0 {name=Cw24}
C {devices/lab_pin.sym} 3000 210 0 0 {name=l253 lab=up2}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l254 lab=vss}
C {asap7/nfet.sym} 3000 360 0 0 {name=N45 model=nmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l255 lab=un2}
C {devices/lab_pin.sym} 2980 360 0 0 {name=l256 lab=loaded}
C {devices/lab_pin.sym} 3020 390 0 0 {name=l257 lab=un2}
C {devices/lab_pin.sym} 3020 360 0 0 {name=l258 lab=vss}
T {20 fins: NMOS gate part of 4 tap units, a load while un2 is low} 3090 350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 480 0 0 {name=N46 model=pmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l259 lab=up2}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l260 lab=loaded}
C {devices/lab_pin.sym} 3020 510 0 0 {name=l261 lab=up2}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l262 lab=vdd}
T {20 fins: the PMOS gate part, a load while up2 is high} 3090 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3000 600 0 0 {name=N47 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l263 lab=loaded}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l264 lab=up2}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l265 lab=a2}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l266 lab=vss}
T {4 + 4 fins: as bit 0, in proportion to the units} 3090 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 720 0 0 {name=N48 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3020 690 0 0 {name=l267 lab=loaded}
C {devices/lab_pin.sym} 2980 720 0 0 {name=l268 lab=un2}
C {devices/lab_pin.sym} 3020 750 0 0 {name=l269 lab=a2}
C {devices/lab_pin.sym} 3020 720 0 0 {name=l270 lab=vdd}
C {asap7/cwire.sym} 3000 840 0 0 {name=Cw25}
C {devices/lab_pin.sym} 3000 810 0 0 {name=l271 lab=a2}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l272 lab=vss}
C {asap7/cap.sym} 3300 0 0 0 {name=C16 value=1.772f}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l273 lab=a2}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l274 lab=b2_5}
T {4 units of c5, as in tap 3} 3390 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 120 0 0 {name=N49 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3320 90 0 0 {name=l275 lab=b2_5}
C {devices/lab_pin.sym} 3280 120 0 0 {name=l276 lab=c5}
C {devices/lab_pin.sym} 3320 150 0 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 3320 120 0 0 {name=l278 lab=vss}
T {4 fins: switch of c5 as in tap 3} 3390 110 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3300 240 0 0 {name=Cw26}
C {devices/lab_pin.sym} 3300 210 0 0 {name=l279 lab=b2_5}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l280 lab=vss}
C {asap7/cap.sym} 3300 360 0 0 {name=C17 value=0.894f}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l281 lab=a2}
C {devices/lab_pin.sym} 3300 390 0 0 {name=l282 lab=b2_4}
T {4 units of c4, as in tap 3} 3390 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 480 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3320 450 0 0 {name=l283 lab=b2_4}
C {devices/lab_pin.sym} 3280 480 0 0 {name=l284 lab=c4}
C {devices/lab_pin.sym} 3320 510 0 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 3320 480 0 0 {name=l286 lab=vss}
T {2 fins: switch of c4 as in tap 3} 3390 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3300 600 0 0 {name=Cw27}
C {devices/lab_pin.sym} 3300 570 0 0 {name=l287 lab=b2_4}
C {devices/lab_pin.sym} 3300 630 0 0 {name=l288 lab=vss}
C {asap7/cap.sym} 3300 720 0 0 {name=C18 value=0.4548f}
C {devices/lab_pin.sym} 3300 690 0 0 {name=l289 lab=a2}
C {devices/lab_pin.sym} 3300 750 0 0 {name=l290 lab=b2_3}
T {4 units of c3, as in tap 3} 3390 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 840 0 0 {name=N51 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3320 810 0 0 {name=l291 lab=b2_3}
C {devices/lab_pin.sym} 3280 840 0 0 {name=l292 lab=c3}
C {devices/lab_pin.sym} 3320 870 0 0 {name=l293 lab=vss}
C {devices/lab_pin.sym} 3320 840 0 0 {name=l294 lab=vss}
T {1 fin: switch of c3 as in tap 3} 3390 830 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3600 0 0 0 {name=Cw28}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l295 lab=b2_3}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l296 lab=vss}
C {asap7/cap.sym} 3600 120 0 0 {name=C19 value=0.23496f}
C {devices/lab_pin.sym} 3600 90 0 0 {name=l297 lab=a2}
C {devices/lab_pin.sym} 3600 150 0 0 {name=l298 lab=b2_2}
T {4 units of c2, as in tap 3} 3690 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3600 240 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3620 210 0 0 {name=l299 lab=b2_2}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l300 lab=c2}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 3620 240 0 0 {name=l302 lab=vss}
T {1 fin: switch of c2 as in tap 3} 3690 230 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3600 360 0 0 {name=Cw29}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l303 lab=b2_2}
C {devices/lab_pin.sym} 3600 390 0 0 {name=l304 lab=vss}
C {asap7/cap.sym} 3600 480 0 0 {name=C20 value=0.098f}
C {devices/lab_pin.sym} 3600 450 0 0 {name=l305 lab=a2}
C {devices/lab_pin.sym} 3600 510 0 0 {name=l306 lab=vss}
T {mean of c1 and c0, as in the taps} 3690 470 0 0 0.2 0.2 {}
