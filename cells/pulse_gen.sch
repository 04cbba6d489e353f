v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=inj_en}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=c5}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=c4}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=c3}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=c2}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=c1}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=c0}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=pulse}
C {devices/opin.sym} -400 -80 0 0 {name=p12 lab=pulse_copy}
C {asap7/pfet.sym} 520 -100 0 0 {name=Nstop_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l8 lab=rep2}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l9 lab=stop}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l10 lab=vdd}
C {asap7/nfet.sym} 520 100 0 0 {name=Nstop_n model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 540 70 0 1 {name=l11 lab=stop}
C {devices/lab_pin.sym} 500 100 0 0 {name=l12 lab=rep2}
C {devices/lab_pin.sym} 540 130 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 540 100 0 1 {name=l14 lab=vss}
C {asap7/pfet.sym} 780 -100 0 0 {name=Nref_b_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l16 lab=ref}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l17 lab=ref_b}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l18 lab=vdd}
C {asap7/nfet.sym} 780 100 0 0 {name=Nref_b_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 70 0 1 {name=l19 lab=ref_b}
C {devices/lab_pin.sym} 760 100 0 0 {name=l20 lab=ref}
C {devices/lab_pin.sym} 800 130 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 800 100 0 1 {name=l22 lab=vss}
C {asap7/pfet.sym} 1040 -100 0 0 {name=Nin_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l23 lab=latch}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l24 lab=ref}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l25 lab=inj_en}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l26 lab=vdd}
C {asap7/nfet.sym} 1040 100 0 0 {name=Nin_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l27 lab=inj_en}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l28 lab=ref_b}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l29 lab=latch}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l30 lab=vss}
C {asap7/pfet.sym} 1300 -100 0 0 {name=Nlatch_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l32 lab=latch}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l33 lab=latch_b}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l34 lab=vdd}
C {asap7/nfet.sym} 1300 100 0 0 {name=Nlatch_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l35 lab=latch_b}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l36 lab=latch}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l38 lab=vss}
C {asap7/pfet.sym} 1560 -100 0 0 {name=Nenable_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l40 lab=latch_b}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l41 lab=enable}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l42 lab=vdd}
C {asap7/nfet.sym} 1560 100 0 0 {name=Nenable_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l43 lab=enable}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l44 lab=latch_b}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l46 lab=vss}
C {asap7/pfet.sym} 1820 -100 0 0 {name=Nhold_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l47 lab=latch}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l48 lab=ref_b}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l49 lab=enable}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l50 lab=vdd}
C {asap7/nfet.sym} 1820 100 0 0 {name=Nhold_n model=nmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 1840 70 0 1 {name=l51 lab=enable}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l52 lab=ref}
C {devices/lab_pin.sym} 1840 130 0 1 {name=l53 lab=latch}
C {devices/lab_pin.sym} 1840 100 0 1 {name=l54 lab=vss}
C {asap7/pfet.sym} 2080 -100 0 0 {name=Ngate_ref_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l56 lab=ref}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l57 lab=pulse_b}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l58 lab=vdd}
C {asap7/pfet.sym} 2340 -100 0 0 {name=Ngate_stop_p model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2360 -130 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l60 lab=stop}
C {devices/lab_pin.sym} 2360 -70 0 1 {name=l61 lab=pulse_b}
C {devices/lab_pin.sym} 2360 -100 0 1 {name=l62 lab=vdd}
C {asap7/pfet.sym} 2600 -100 0 0 {name=Ngate_enable_p model=pmos_slvt l=20n nfin=1}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l64 lab=enable}
C {devices/lab_pin.sym} 2620 -70 0 1 {name=l65 lab=pulse_b}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l66 lab=vdd}
C {asap7/nfet.sym} 2080 100 0 0 {name=Ngate_ref_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l67 lab=pulse_b}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l68 lab=ref}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l69 lab=stack1}
C {devices/lab_pin.sym} 2100 100 0 1 {name=l70 lab=vss}
C {asap7/nfet.sym} 2340 220 0 0 {name=Ngate_stop_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2360 190 0 1 {name=l71 lab=stack1}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l72 lab=stop}
C {devices/lab_pin.sym} 2360 250 0 1 {name=l73 lab=stack2}
C {devices/lab_pin.sym} 2360 220 0 1 {name=l74 lab=vss}
C {asap7/nfet.sym} 2600 340 0 0 {name=Ngate_enable_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2620 310 0 1 {name=l75 lab=stack2}
C {devices/lab_pin.sym} 2580 340 0 0 {name=l76 lab=enable}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2620 340 0 1 {name=l78 lab=vss}
C {asap7/pfet.sym} 2860 -100 0 0 {name=Ndrive_p model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 2880 -130 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2840 -100 0 0 {name=l80 lab=pulse_b}
C {devices/lab_pin.sym} 2880 -70 0 1 {name=l81 lab=pulse}
C {devices/lab_pin.sym} 2880 -100 0 1 {name=l82 lab=vdd}
C {asap7/nfet.sym} 2860 100 0 0 {name=Ndrive_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 2880 70 0 1 {name=l83 lab=pulse}
C {devices/lab_pin.sym} 2840 100 0 0 {name=l84 lab=pulse_b}
C {devices/lab_pin.sym} 2880 130 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2880 100 0 1 {name=l86 lab=vss}
C {asap7/pfet.sym} 3120 -100 0 0 {name=Ncopy_ref_p model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 3140 -130 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 3100 -100 0 0 {name=l88 lab=ref}
C {devices/lab_pin.sym} 3140 -70 0 1 {name=l89 lab=copy_b}
C {devices/lab_pin.sym} 3140 -100 0 1 {name=l90 lab=vdd}
C {asap7/nfet.sym} 3120 100 0 0 {name=Ncopy_ref_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3140 70 0 1 {name=l91 lab=copy_b}
C {devices/lab_pin.sym} 3100 100 0 0 {name=l92 lab=ref}
C {devices/lab_pin.sym} 3140 130 0 1 {name=l93 lab=copy1}
C {devices/lab_pin.sym} 3140 100 0 1 {name=l94 lab=vss}
C {asap7/nfet.sym} 3380 220 0 0 {name=Ncopy_mid_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3400 190 0 1 {name=l95 lab=copy1}
C {devices/lab_pin.sym} 3360 220 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 3400 250 0 1 {name=l97 lab=copy2}
C {devices/lab_pin.sym} 3400 220 0 1 {name=l98 lab=vss}
C {asap7/nfet.sym} 3640 340 0 0 {name=Ncopy_low_n model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 3660 310 0 1 {name=l99 lab=copy2}
C {devices/lab_pin.sym} 3620 340 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 3660 370 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3660 340 0 1 {name=l102 lab=vss}
C {asap7/pfet.sym} 3900 -100 0 0 {name=Ncopy_drive_p model=pmos_slvt l=20n nfin=5}
C {devices/lab_pin.sym} 3920 -130 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 3880 -100 0 0 {name=l104 lab=copy_b}
C {devices/lab_pin.sym} 3920 -70 0 1 {name=l105 lab=pulse_copy}
C {devices/lab_pin.sym} 3920 -100 0 1 {name=l106 lab=vdd}
C {asap7/nfet.sym} 3900 100 0 0 {name=Ncopy_drive_n model=nmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 3920 70 0 1 {name=l107 lab=pulse_copy}
C {devices/lab_pin.sym} 3880 100 0 0 {name=l108 lab=copy_b}
C {devices/lab_pin.sym} 3920 130 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 3920 100 0 1 {name=l110 lab=vss}
C {dco_header.sym} 0 -600 0 0 {name=Xheader}
C {devices/lab_pin.sym} -40 -630 0 0 {name=lXheader_0 lab=vdd}
C {devices/lab_pin.sym} -40 -620 0 0 {name=lXheader_1 lab=vss}
C {devices/lab_pin.sym} -40 -610 0 0 {name=lXheader_2 lab=vdd}
C {devices/lab_pin.sym} 40 -600 0 1 {name=lXheader_out lab=vrep}
T {own header, so the replica never loads vring} -40 -540 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 260 -580 0 0 {name=lXfirst_9 lab=ref}
C {devices/lab_pin.sym} 340 -600 0 1 {name=lXfirst_out lab=rep1}
T {first replica stage, driven by ref} 260 -500 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 640 -600 0 1 {name=lXsecond_out lab=rep2}
T {second replica stage, its rise ends the pulse} 560 -500 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 860 -580 0 0 {name=lXload_9 lab=rep2}
C {devices/lab_pin.sym} 940 -600 0 1 {name=lXload_out lab=rep3}
T {loads rep2 as the next stage loads a ring node} 860 -500 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 360 600 0 0 {name=Cw2}
C {devices/lab_pin.sym} 360 570 0 0 {name=l113 lab=stop}
C {devices/lab_pin.sym} 360 630 0 0 {name=l114 lab=vss}
C {asap7/cwire.sym} 620 600 0 0 {name=Cw3}
C {devices/lab_pin.sym} 620 570 0 0 {name=l115 lab=ref_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l116 lab=vss}
C {asap7/cwire.sym} 880 600 0 0 {name=Cw4}
C {devices/lab_pin.sym} 880 570 0 0 {name=l117 lab=latch}
C {devices/lab_pin.sym} 880 630 0 0 {name=l118 lab=vss}
C {asap7/cwire.sym} 1140 600 0 0 {name=Cw5}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l119 lab=latch_b}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l120 lab=vss}
C {asap7/cwire.sym} 1400 600 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l121 lab=enable}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l122 lab=vss}
C {asap7/cwire.sym} 1660 600 0 0 {name=Cw7}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l123 lab=pulse_b}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l124 lab=vss}
C {asap7/cwire.sym} 1920 600 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l125 lab=stack1}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l126 lab=vss}
C {asap7/cwire.sym} 2180 600 0 0 {name=Cw9}
C {devices/lab_pin.sym} 2180 570 0 0 {name=l127 lab=stack2}
C {devices/lab_pin.sym} 2180 630 0 0 {name=l128 lab=vss}
C {asap7/cwire.sym} 2440 600 0 0 {name=Cw10}
C {devices/lab_pin.sym} 2440 570 0 0 {name=l129 lab=copy_b}
C {devices/lab_pin.sym} 2440 630 0 0 {name=l130 lab=vss}
C {asap7/cwire.sym} 2700 600 0 0 {name=Cw11}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l131 lab=copy1}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l132 lab=vss}
C {asap7/cwire.sym} 2960 600 0 0 {name=Cw12}
C {devices/lab_pin.sym} 2960 570 0 0 {name=l133 lab=copy2}
C {devices/lab_pin.sym} 2960 630 0 0 {name=l134 lab=vss}
C {asap7/cwire.sym} 3220 600 0 0 {name=Cw13}
C {devices/lab_pin.sym} 3220 570 0 0 {name=lw0a lab=vrep}
C {devices/lab_pin.sym} 3220 630 0 0 {name=lw0b lab=vss}
C {asap7/cwire.sym} 3480 600 0 0 {name=Cw14}
C {devices/lab_pin.sym} 3480 570 0 0 {name=lw1a lab=rep1}
C {devices/lab_pin.sym} 3480 630 0 0 {name=lw1b lab=vss}
C {asap7/cwire.sym} 3740 600 0 0 {name=Cw15}
C {devices/lab_pin.sym} 3740 570 0 0 {name=lw2a lab=rep2}
C {devices/lab_pin.sym} 3740 630 0 0 {name=lw2b lab=vss}
C {asap7/cwire.sym} 4000 600 0 0 {name=Cw16}
C {devices/lab_pin.sym} 4000 570 0 0 {name=lw3a lab=rep3}
C {devices/lab_pin.sym} 4000 630 0 0 {name=lw3b lab=vss}
T {1 fin: the rise of stop after ref falls is not timed} 460 -180 0 0 0.2 0.2 {}
T {3 fins: skewed against the 1-fin pull-up so stop falls early on the rise of rep2, which centres the width} 460 150 0 0 0.2 0.2 {}
T {1 fin: latch clock only} 720 -180 0 0 0.2 0.2 {}
T {1 fin: latch clock only} 720 150 0 0 0.2 0.2 {}
T {1 fin: input gate, open while ref is low} 980 -180 0 0 0.2 0.2 {}
T {1 fin: input gate} 980 150 0 0 0.2 0.2 {}
T {1 fin: minimum} 1240 -180 0 0 0.2 0.2 {}
T {1 fin: minimum} 1240 150 0 0 0.2 0.2 {}
T {1 fin: minimum} 1500 -180 0 0 0.2 0.2 {}
T {1 fin: minimum} 1500 150 0 0 0.2 0.2 {}
T {1 fin: feedback gate, closed while ref is high} 1760 -180 0 0 0.2 0.2 {}
T {1 fin: feedback gate} 1760 150 0 0 0.2 0.2 {}
T {1 fin: holds pulse_b while ref is low} 2020 -180 0 0 0.2 0.2 {}
T {4 fins: ends the pulse} 2280 -180 0 0 0.2 0.2 {}
T {1 fin: holds pulse_b when disabled} 2540 -180 0 0 0.2 0.2 {}
T {4 fins: ref on top so the rise waits on no internal node} 2020 150 0 0 0.2 0.2 {}
T {4 fins: NAND3 stack} 2280 270 0 0 0.2 0.2 {}
T {4 fins: NAND3 stack} 2540 390 0 0 0.2 0.2 {}
T {6 fins: rise into the 24-fin inj_nmos gate} 2800 -180 0 0 0.2 0.2 {}
T {4 fins: fall into the same gate} 2800 150 0 0 0.2 0.2 {}
T {6 fins: same drain load as the three NAND3 pull-ups} 3060 -180 0 0 0.2 0.2 {}
T {4 fins: same stack as the NAND3} 3060 150 0 0 0.2 0.2 {}
T {4 fins: always on, completes the stack} 3320 270 0 0 0.2 0.2 {}
T {4 fins: always on, completes the stack} 3580 390 0 0 0.2 0.2 {}
T {5 fins: rises with the pulse into the TDC start and release flop} 3840 -180 0 0 0.2 0.2 {}
T {3 fins: follows ref falling, not timed} 3840 150 0 0 0.2 0.2 {}
