v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vring}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=inj_en}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=mode}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=c5}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=c4}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=c3}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=c2}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=c1}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=c0}
C {devices/opin.sym} -400 -60 0 0 {name=p13 lab=out}
C {asap7/pfet.sym} 0 -100 0 0 {name=Narm_enable_p model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=inj_en}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=arm_b}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {2 fins: arms the latch within the 25 ps setup of inj_en at ss} -60 -180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 -100 0 0 {name=Narm_mode_p model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l6 lab=mode}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l7 lab=arm_b}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l8 lab=vdd}
T {2 fins: arms the latch within the 25 ps setup of inj_en at ss} 200 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 100 0 0 {name=Narm_enable_n model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 70 0 1 {name=l9 lab=arm_b}
C {devices/lab_pin.sym} 500 100 0 0 {name=l10 lab=inj_en}
C {devices/lab_pin.sym} 540 130 0 1 {name=l11 lab=arm_stack}
C {devices/lab_pin.sym} 540 100 0 1 {name=l12 lab=vss}
T {2 fins: arms the latch within the 25 ps setup of inj_en at ss} 460 150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 780 100 0 0 {name=Narm_mode_n model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 70 0 1 {name=l13 lab=arm_stack}
C {devices/lab_pin.sym} 760 100 0 0 {name=l14 lab=mode}
C {devices/lab_pin.sym} 800 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 100 0 1 {name=l16 lab=vss}
T {2 fins: arms the latch within the 25 ps setup of inj_en at ss} 720 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 -100 0 0 {name=Nref_b_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l19 lab=ref_b}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l20 lab=vdd}
T {1 fin: latch clock only} 980 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 100 0 0 {name=Nref_b_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l21 lab=ref_b}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l22 lab=ref}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l24 lab=vss}
T {1 fin: latch clock only} 1240 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1560 -100 0 0 {name=Nin_p model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l25 lab=arm_b}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l27 lab=latch}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l28 lab=vdd}
T {2 fins: input gate, open while ref is low, drives the 4-fin latch inverter} 1500 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1820 100 0 0 {name=Nin_n model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1840 70 0 1 {name=l29 lab=latch}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l30 lab=ref_b}
C {devices/lab_pin.sym} 1840 130 0 1 {name=l31 lab=arm_b}
C {devices/lab_pin.sym} 1840 100 0 1 {name=l32 lab=vss}
T {2 fins: input gate} 1760 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2080 -100 0 0 {name=Nlatch_p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l34 lab=latch}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l35 lab=armed}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l36 lab=vdd}
T {4 fins: moves the 32-fin foot within the 25 ps setup of inj_en} 2020 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2340 100 0 0 {name=Nlatch_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2360 70 0 1 {name=l37 lab=armed}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l38 lab=latch}
C {devices/lab_pin.sym} 2360 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2360 100 0 1 {name=l40 lab=vss}
T {4 fins: as the PMOS above} 2280 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2600 -100 0 0 {name=Nfeed_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l42 lab=armed}
C {devices/lab_pin.sym} 2620 -70 0 1 {name=l43 lab=feed}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l44 lab=vdd}
T {1 fin: minimum} 2540 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2860 100 0 0 {name=Nfeed_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 2880 70 0 1 {name=l45 lab=feed}
C {devices/lab_pin.sym} 2840 100 0 0 {name=l46 lab=armed}
C {devices/lab_pin.sym} 2880 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2880 100 0 1 {name=l48 lab=vss}
T {1 fin: minimum} 2800 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 300 0 0 {name=Nhold_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l49 lab=feed}
C {devices/lab_pin.sym} -20 300 0 0 {name=l50 lab=ref_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l51 lab=latch}
C {devices/lab_pin.sym} 20 300 0 1 {name=l52 lab=vdd}
T {1 fin: feedback gate, closed while ref is high} -60 220 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 500 0 0 {name=Nhold_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 470 0 1 {name=l53 lab=latch}
C {devices/lab_pin.sym} 240 500 0 0 {name=l54 lab=ref}
C {devices/lab_pin.sym} 280 530 0 1 {name=l55 lab=feed}
C {devices/lab_pin.sym} 280 500 0 1 {name=l56 lab=vss}
T {1 fin: feedback gate} 200 550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 300 0 0 {name=Nstage_ref_p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 270 0 1 {name=l57 lab=vring}
C {devices/lab_pin.sym} 500 300 0 0 {name=l58 lab=ref}
C {devices/lab_pin.sym} 540 330 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 540 300 0 1 {name=l60 lab=vring}
T {2 fins: restores out after ref falls, not timed, and keeps ref lightly loaded} 460 220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 780 300 0 0 {name=Nstage_armed_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 270 0 1 {name=l61 lab=vring}
C {devices/lab_pin.sym} 760 300 0 0 {name=l62 lab=armed}
C {devices/lab_pin.sym} 800 330 0 1 {name=l63 lab=out}
C {devices/lab_pin.sym} 800 300 0 1 {name=l64 lab=vring}
T {1 fin: holds out high while disarmed} 720 220 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1040 500 0 0 {name=Nstage_ref_n model=nmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l66 lab=ref}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l67 lab=stack}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l68 lab=vss}
T {14 fins: sets the fall of out, sized so the later pulses straddle their nodes' falls} 980 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 500 0 0 {name=Nstage_armed_n model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l69 lab=stack}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l70 lab=armed}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l72 lab=vss}
T {32 fins: static foot, large so that ref's device sets the speed} 1240 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 500 0 0 {name=N3 model=nmos_lvt l=20n nfin=49}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l74 lab=out}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l76 lab=vss}
T {49 fins: fixed load of dco_stage, so out is loaded like a ring node} 1500 550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1820 300 0 0 {name=N4 model=pmos_lvt l=20n nfin=49}
C {devices/lab_pin.sym} 1840 270 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l78 lab=out}
C {devices/lab_pin.sym} 1840 330 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1840 300 0 1 {name=l80 lab=vdd}
T {49 fins: the PMOS half of the fixed load} 1760 220 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 500 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l81 lab=m0}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l82 lab=c0}
C {devices/lab_pin.sym} 2100 530 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2100 500 0 1 {name=l84 lab=vss}
T {1 fin: bit 0 switch, as dco_stage} 2020 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2340 500 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2360 470 0 1 {name=l85 lab=m1}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l86 lab=c1}
C {devices/lab_pin.sym} 2360 530 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2360 500 0 1 {name=l88 lab=vss}
T {2 fins: bit 1 switch, as dco_stage} 2280 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2600 500 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2620 470 0 1 {name=l89 lab=m2}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l90 lab=c2}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l92 lab=vss}
T {4 fins: bit 2 switch, as dco_stage} 2540 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2860 500 0 0 {name=N8 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 2880 470 0 1 {name=l93 lab=m3}
C {devices/lab_pin.sym} 2840 500 0 0 {name=l94 lab=c3}
C {devices/lab_pin.sym} 2880 530 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2880 500 0 1 {name=l96 lab=vss}
T {8 fins: bit 3 switch, as dco_stage} 2800 550 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N9 model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 870 0 1 {name=l97 lab=m4}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=c4}
C {devices/lab_pin.sym} 20 930 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l100 lab=vss}
T {16 fins: bit 4 switch, as dco_stage} -60 950 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 260 900 0 0 {name=N10 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 280 870 0 1 {name=l101 lab=m5}
C {devices/lab_pin.sym} 240 900 0 0 {name=l102 lab=c5}
C {devices/lab_pin.sym} 280 930 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 900 0 1 {name=l104 lab=vss}
T {32 fins: bit 5 switch, as dco_stage} 200 950 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 100 1400 0 0 {name=Cw1}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l105 lab=arm_b}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l106 lab=vss}
C {asap7/cwire.sym} 360 1400 0 0 {name=Cw2}
C {devices/lab_pin.sym} 360 1370 0 0 {name=l107 lab=arm_stack}
C {devices/lab_pin.sym} 360 1430 0 0 {name=l108 lab=vss}
C {asap7/cwire.sym} 620 1400 0 0 {name=Cw3}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l109 lab=ref_b}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l110 lab=vss}
C {asap7/cwire.sym} 880 1400 0 0 {name=Cw4}
C {devices/lab_pin.sym} 880 1370 0 0 {name=l111 lab=latch}
C {devices/lab_pin.sym} 880 1430 0 0 {name=l112 lab=vss}
C {asap7/cwire.sym} 1140 1400 0 0 {name=Cw5}
C {devices/lab_pin.sym} 1140 1370 0 0 {name=l113 lab=armed}
C {devices/lab_pin.sym} 1140 1430 0 0 {name=l114 lab=vss}
C {asap7/cwire.sym} 1400 1400 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1400 1370 0 0 {name=l115 lab=feed}
C {devices/lab_pin.sym} 1400 1430 0 0 {name=l116 lab=vss}
C {asap7/cwire.sym} 1660 1400 0 0 {name=Cw7}
C {devices/lab_pin.sym} 1660 1370 0 0 {name=l117 lab=stack}
C {devices/lab_pin.sym} 1660 1430 0 0 {name=l118 lab=vss}
C {asap7/cwire.sym} 1920 1400 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1920 1370 0 0 {name=l119 lab=m0}
C {devices/lab_pin.sym} 1920 1430 0 0 {name=l120 lab=vss}
C {asap7/cwire.sym} 2180 1400 0 0 {name=Cw9}
C {devices/lab_pin.sym} 2180 1370 0 0 {name=l121 lab=m1}
C {devices/lab_pin.sym} 2180 1430 0 0 {name=l122 lab=vss}
C {asap7/cwire.sym} 2440 1400 0 0 {name=Cw10}
C {devices/lab_pin.sym} 2440 1370 0 0 {name=l123 lab=m2}
C {devices/lab_pin.sym} 2440 1430 0 0 {name=l124 lab=vss}
C {asap7/cwire.sym} 2700 1400 0 0 {name=Cw11}
C {devices/lab_pin.sym} 2700 1370 0 0 {name=l125 lab=m3}
C {devices/lab_pin.sym} 2700 1430 0 0 {name=l126 lab=vss}
C {asap7/cwire.sym} 2960 1400 0 0 {name=Cw12}
C {devices/lab_pin.sym} 2960 1370 0 0 {name=l127 lab=m4}
C {devices/lab_pin.sym} 2960 1430 0 0 {name=l128 lab=vss}
C {asap7/cwire.sym} 3220 1400 0 0 {name=Cw13}
C {devices/lab_pin.sym} 3220 1370 0 0 {name=l129 lab=m5}
C {devices/lab_pin.sym} 3220 1430 0 0 {name=l130 lab=vss}
C {asap7/cap.sym} 0 1600 0 0 {name=C1 value=0.661f}
C {devices/lab_pin.sym} 0 1570 0 0 {name=lc0 lab=out}
C {devices/lab_pin.sym} 0 1630 0 0 {name=lc1 lab=m0}
T {bit 0: as dco_stage} -60 1650 0 0 0.2 0.2 {}
C {asap7/cap.sym} 260 1600 0 0 {name=C2 value=1.198f}
C {devices/lab_pin.sym} 260 1570 0 0 {name=lc2 lab=out}
C {devices/lab_pin.sym} 260 1630 0 0 {name=lc3 lab=m1}
T {bit 1: as dco_stage} 200 1650 0 0 0.2 0.2 {}
C {asap7/cap.sym} 520 1600 0 0 {name=C3 value=2.276f}
C {devices/lab_pin.sym} 520 1570 0 0 {name=lc4 lab=out}
C {devices/lab_pin.sym} 520 1630 0 0 {name=lc5 lab=m2}
T {bit 2: as dco_stage} 460 1650 0 0 0.2 0.2 {}
C {asap7/cap.sym} 780 1600 0 0 {name=C4 value=4.429f}
C {devices/lab_pin.sym} 780 1570 0 0 {name=lc6 lab=out}
C {devices/lab_pin.sym} 780 1630 0 0 {name=lc7 lab=m3}
T {bit 3: as dco_stage} 720 1650 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1040 1600 0 0 {name=C5 value=8.73f}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=lc8 lab=out}
C {devices/lab_pin.sym} 1040 1630 0 0 {name=lc9 lab=m4}
T {bit 4: as dco_stage} 980 1650 0 0 0.2 0.2 {}
C {asap7/cap.sym} 1300 1600 0 0 {name=C6 value=17.328f}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=lc10 lab=out}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=lc11 lab=m5}
T {bit 5: as dco_stage} 1240 1650 0 0 0.2 0.2 {}
