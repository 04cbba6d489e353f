v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=q}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: input stage, two in series against N3 for a threshold near vdd/2} 90 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 120 0 0 {name=N2 model=pmos_sram l=20n nfin=2}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} -20 120 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
T {2 fins sram: turns on only after N6 is off as clk falls, so a tap that fell while clk was high cannot reach y} 90 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 240 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
T {1 fin: matches N1 and N2 in series} 90 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 360 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} -20 360 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=vdd}
T {1 fin: precharges y while clk is low} 90 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 480 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 20 510 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 20 480 0 0 {name=l20 lab=vss}
T {2 fins: y falls within a few ps of the clock edge} 90 470 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
T {2 fins: evaluation foot} 90 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 720 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 690 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l26 lab=q}
C {devices/lab_pin.sym} -20 720 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 20 720 0 0 {name=l28 lab=vdd}
T {2 fins: output stage, twice the keeper} 90 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 840 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 810 0 0 {name=l29 lab=c}
C {devices/lab_pin.sym} 20 870 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 20 840 0 0 {name=l32 lab=vss}
T {2 fins: output stage pull-down, below N9 so that c is emptied while y is precharged} 90 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} 320 30 0 0 {name=l34 lab=c}
C {devices/lab_pin.sym} 280 0 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 lab=vss}
T {2 fins: keeps q from following the precharge of y. It sits next to q because below it c took the old q and kicked y down at the clock edge, which gave 1.1 ps of hysteresis} 390 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 120 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 90 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 150 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 280 120 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} 320 120 0 0 {name=l40 lab=vdd}
T {1 fin: drives the keeper} 390 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 240 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 320 270 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 280 240 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 320 240 0 0 {name=l44 lab=vss}
T {1 fin: drives the keeper} 390 230 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 360 0 0 {name=N12 model=pmos_sram l=20n nfin=1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 320 390 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 280 360 0 0 {name=l47 lab=qb}
C {devices/lab_pin.sym} 320 360 0 0 {name=l48 lab=vdd}
T {1 fin sram: keeper, loses to N8 and N9} 390 350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 480 0 0 {name=N13 model=nmos_sram l=20n nfin=1}
C {devices/lab_pin.sym} 320 450 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} 320 510 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 280 480 0 0 {name=l51 lab=qb}
C {devices/lab_pin.sym} 320 480 0 0 {name=l52 lab=vss}
T {1 fin sram: keeper, holds q for the whole reference cycle} 390 470 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 300 600 0 0 {name=Cw1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l53 lab=a}
C {devices/lab_pin.sym} 300 630 0 0 {name=l54 lab=vss}
C {asap7/cwire.sym} 300 720 0 0 {name=Cw2}
C {devices/lab_pin.sym} 300 690 0 0 {name=l55 lab=x}
C {devices/lab_pin.sym} 300 750 0 0 {name=l56 lab=vss}
C {asap7/cwire.sym} 300 840 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 810 0 0 {name=l57 lab=y}
C {devices/lab_pin.sym} 300 870 0 0 {name=l58 lab=vss}
C {asap7/cwire.sym} 600 0 0 0 {name=Cw4}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l59 lab=b}
C {devices/lab_pin.sym} 600 30 0 0 {name=l60 lab=vss}
C {asap7/cwire.sym} 600 120 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 90 0 0 {name=l61 lab=qb}
C {devices/lab_pin.sym} 600 150 0 0 {name=l62 lab=vss}
C {asap7/cwire.sym} 600 240 0 0 {name=Cw6}
C {devices/lab_pin.sym} 600 210 0 0 {name=l63 lab=c}
C {devices/lab_pin.sym} 600 270 0 0 {name=l64 lab=vss}
C {asap7/pfet.sym} 600 360 0 0 {name=N14 model=pmos_sram l=20n nfin=1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 620 390 0 0 {name=l66 lab=y}
C {devices/lab_pin.sym} 580 360 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 620 360 0 0 {name=l68 lab=vdd}
T {1 fin sram: holds y up while x is low, so that y never rests halfway. The weakest device, because it moves the decision about 5 ps later} 690 350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 480 0 0 {name=N15 model=pmos_sram l=20n nfin=1}
C {devices/lab_pin.sym} 620 450 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 620 510 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 580 480 0 0 {name=l71 lab=y}
C {devices/lab_pin.sym} 620 480 0 0 {name=l72 lab=vdd}
T {1 fin sram: pulls x up once y falls, which with N14 latches a marginal decision within the clock phase} 690 470 0 0 0.2 0.2 {}
