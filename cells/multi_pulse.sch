v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=pulse}
C {asap7/nfet.sym} 0 100 0 0 {name=Ndelay_cap model=nmos_slvt l=20n nfin=64}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=in_rc}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {64 fins: gate load of pulse_gen} -60 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 -100 0 0 {name=Nstop_p model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l6 lab=in_rc}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l7 lab=stop}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l8 lab=vdd}
T {2 fins: as pulse_gen} 200 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 100 0 0 {name=Nstop_n model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 70 0 1 {name=l9 lab=stop}
C {devices/lab_pin.sym} 500 100 0 0 {name=l10 lab=in_rc}
C {devices/lab_pin.sym} 540 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l12 lab=vss}
T {2 fins: as pulse_gen} 460 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 780 -100 0 0 {name=Ngate_in_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l15 lab=pulse_b}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l16 lab=vdd}
T {1 fin: holds pulse_b while in is low} 720 -180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1040 -100 0 0 {name=Ngate_stop_p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l18 lab=stop}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l19 lab=pulse_b}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l20 lab=vdd}
T {4 fins: ends the pulse} 980 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1300 100 0 0 {name=Ngate_in_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l21 lab=pulse_b}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l23 lab=stack}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l24 lab=vss}
T {4 fins: in on top so the rise waits on no internal node} 1240 150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1560 100 0 0 {name=Ngate_stop_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l25 lab=stack}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l26 lab=stop}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l28 lab=vss}
T {4 fins: NAND2 stack} 1500 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1820 -100 0 0 {name=Ndrive_p model=pmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l30 lab=pulse_b}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l31 lab=pulse}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l32 lab=vdd}
T {3 fins: half of pulse_gen's driver, for the 12-fin gate} 1760 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2080 100 0 0 {name=Ndrive_n model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l33 lab=pulse}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l34 lab=pulse_b}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2100 100 0 1 {name=l36 lab=vss}
T {2 fins: half of pulse_gen's driver} 2020 150 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 100 600 0 0 {name=Cw1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l37 lab=in_rc}
C {devices/lab_pin.sym} 100 630 0 0 {name=l38 lab=vss}
C {asap7/cwire.sym} 360 600 0 0 {name=Cw2}
C {devices/lab_pin.sym} 360 570 0 0 {name=l39 lab=stop}
C {devices/lab_pin.sym} 360 630 0 0 {name=l40 lab=vss}
C {asap7/cwire.sym} 620 600 0 0 {name=Cw3}
C {devices/lab_pin.sym} 620 570 0 0 {name=l41 lab=pulse_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l42 lab=vss}
C {asap7/cwire.sym} 880 600 0 0 {name=Cw4}
C {devices/lab_pin.sym} 880 570 0 0 {name=l43 lab=stack}
C {devices/lab_pin.sym} 880 630 0 0 {name=l44 lab=vss}
C {asap7/res.sym} 0 1200 0 0 {name=R1 value=10.5k}
C {devices/lab_pin.sym} 0 1170 0 0 {name=lr1 lab=in}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lr2 lab=in_rc}
T {10.5k: in swings only to the line's virtual supply, so R1 is cut from 14.5k to keep the width of pulse_gen} 20 1190 0 0 0.2 0.2 {}
