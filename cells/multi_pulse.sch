v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=c5}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=c4}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=c3}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=c1}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=c0}
C {devices/opin.sym} -400 -120 0 0 {name=p10 lab=pulse}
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
C {asap7/cwire.sym} 360 600 0 0 {name=Cw2}
C {devices/lab_pin.sym} 360 570 0 0 {name=l39 lab=stop}
C {devices/lab_pin.sym} 360 630 0 0 {name=l40 lab=vss}
C {asap7/cwire.sym} 620 600 0 0 {name=Cw3}
C {devices/lab_pin.sym} 620 570 0 0 {name=l41 lab=pulse_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l42 lab=vss}
C {asap7/cwire.sym} 880 600 0 0 {name=Cw4}
C {devices/lab_pin.sym} 880 570 0 0 {name=l43 lab=stack}
C {devices/lab_pin.sym} 880 630 0 0 {name=l44 lab=vss}
C {asap7/pfet.sym} 260 -100 0 0 {name=Nbuffer_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l7 lab=in_b}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l8 lab=vdd}
T {1 fin: the rise of in_b is not timed, and the weak pull-up lowers the threshold} 200 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 100 0 0 {name=Nbuffer_n model=nmos_slvt l=20n nfin=12}
C {devices/lab_pin.sym} 540 70 0 1 {name=l9 lab=in_b}
C {devices/lab_pin.sym} 500 100 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 540 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l12 lab=vss}
T {12 fins: switches early and drives the first replica stage with a sharp edge, so the line node carries no stage input} 460 150 0 0 0.2 0.2 {}
C {dco_header.sym} 0 -600 0 0 {name=Xheader}
C {devices/lab_pin.sym} -40 -630 0 0 {name=lXheader_0 lab=vdd}
C {devices/lab_pin.sym} -40 -620 0 0 {name=lXheader_1 lab=vss}
C {devices/lab_pin.sym} -40 -610 0 0 {name=lXheader_2 lab=vdd}
C {devices/lab_pin.sym} 40 -600 0 1 {name=lXheader_out lab=vrep}
T {own header, so the replica never loads the line's supply} -40 -540 0 0 0.2 0.2 {}
C {dco_stage.sym} 300 -600 0 0 {name=Xfirst}
C {devices/lab_pin.sym} 260 -670 0 0 {name=lXfirst_0 lab=vdd}
C {devices/lab_pin.sym} 260 -660 0 0 {name=lXfirst_1 lab=vss}
C {devices/lab_pin.sym} 260 -650 0 0 {name=lXfirst_2 lab=vrep}
C {devices/lab_pin.sym} 260 -640 0 0 {name=lXfirst_3 lab=c5}
C {devices/lab_pin.sym} 260 -630 0 0 {name=lXfirst_4 lab=c4}
C {devices/lab_pin.sym} 260 -620 0 0 {name=lXfirst_5 lab=c3}
C {devices/lab_pin.sym} 260 -610 0 0 {name=lXfirst_6 lab=c2}
C {devices/lab_pin.sym} 260 -600 0 0 {name=lXfirst_7 lab=c1}
C {devices/lab_pin.sym} 260 -590 0 0 {name=lXfirst_8 lab=c0}
C {devices/lab_pin.sym} 260 -580 0 0 {name=lXfirst_9 lab=in_b}
C {devices/lab_pin.sym} 340 -600 0 1 {name=lXfirst_out lab=rep1}
T {first replica stage, driven by the buffered line node} 260 -500 0 0 0.2 0.2 {}
C {dco_stage.sym} 600 -600 0 0 {name=Xsecond}
C {devices/lab_pin.sym} 560 -670 0 0 {name=lXsecond_0 lab=vdd}
C {devices/lab_pin.sym} 560 -660 0 0 {name=lXsecond_1 lab=vss}
C {devices/lab_pin.sym} 560 -650 0 0 {name=lXsecond_2 lab=vrep}
C {devices/lab_pin.sym} 560 -640 0 0 {name=lXsecond_3 lab=c5}
C {devices/lab_pin.sym} 560 -630 0 0 {name=lXsecond_4 lab=c4}
C {devices/lab_pin.sym} 560 -620 0 0 {name=lXsecond_5 lab=c3}
C {devices/lab_pin.sym} 560 -610 0 0 {name=lXsecond_6 lab=c2}
C {devices/lab_pin.sym} 560 -600 0 0 {name=lXsecond_7 lab=c1}
C {devices/lab_pin.sym} 560 -590 0 0 {name=lXsecond_8 lab=c0}
C {devices/lab_pin.sym} 560 -580 0 0 {name=lXsecond_9 lab=rep1}
C {devices/lab_pin.sym} 640 -600 0 1 {name=lXsecond_out lab=stop}
T {second replica stage, its fall ends the pulse} 560 -500 0 0 0.2 0.2 {}
C {dco_stage.sym} 900 -600 0 0 {name=Xload}
C {devices/lab_pin.sym} 860 -670 0 0 {name=lXload_0 lab=vdd}
C {devices/lab_pin.sym} 860 -660 0 0 {name=lXload_1 lab=vss}
C {devices/lab_pin.sym} 860 -650 0 0 {name=lXload_2 lab=vrep}
C {devices/lab_pin.sym} 860 -640 0 0 {name=lXload_3 lab=c5}
C {devices/lab_pin.sym} 860 -630 0 0 {name=lXload_4 lab=c4}
C {devices/lab_pin.sym} 860 -620 0 0 {name=lXload_5 lab=c3}
C {devices/lab_pin.sym} 860 -610 0 0 {name=lXload_6 lab=c2}
C {devices/lab_pin.sym} 860 -600 0 0 {name=lXload_7 lab=c1}
C {devices/lab_pin.sym} 860 -590 0 0 {name=lXload_8 lab=c0}
C {devices/lab_pin.sym} 860 -580 0 0 {name=lXload_9 lab=stop}
C {devices/lab_pin.sym} 940 -600 0 1 {name=lXload_out lab=rep3}
T {loads stop as the next stage loads a ring node} 860 -500 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1140 600 0 0 {name=Cw5}
C {devices/lab_pin.sym} 1140 570 0 0 {name=lw0a lab=in_b}
C {devices/lab_pin.sym} 1140 630 0 0 {name=lw0b lab=vss}
C {asap7/cwire.sym} 1400 600 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1400 570 0 0 {name=lw1a lab=vrep}
C {devices/lab_pin.sym} 1400 630 0 0 {name=lw1b lab=vss}
C {asap7/cwire.sym} 1660 600 0 0 {name=Cw7}
C {devices/lab_pin.sym} 1660 570 0 0 {name=lw2a lab=rep1}
C {devices/lab_pin.sym} 1660 630 0 0 {name=lw2b lab=vss}
C {asap7/cwire.sym} 1920 600 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1920 570 0 0 {name=lw3a lab=rep3}
C {devices/lab_pin.sym} 1920 630 0 0 {name=lw3b lab=vss}
