v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=ck}
C {devices/opin.sym} -300 -220 0 0 {name=p5 lab=q}
C {asap7/pfet.sym} 0 0 0 0 {name=Nlatch_up_d model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=latch_up}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: d settles well ahead of ck} 40 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=Nlatch_up_ck model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=latch_up}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=latch}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {1 fin: open while ck is low} 440 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=Nlatch_down_d model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=latch}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {1 fin: d settles well ahead of ck} 840 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=Neval_pre model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=eval}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {1 fin: precharge has half a cycle} 1240 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=Neval_down_latch model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=eval}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=latch}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=eval_ck}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {2 fins: short clock-to-q} 1640 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 0 0 0 {name=Neval_down_ck model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=eval_ck}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {2 fins: short clock-to-q} 2040 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=Nout_up model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=eval}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {2 fins: short clock-to-q} 40 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 200 0 0 {name=Nout_down_eval model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=eval}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 lab=out_ck}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {2 fins: short clock-to-q} 440 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=Nout_down_ck model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=out_ck}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {2 fins: short clock-to-q} 840 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=Nq_down model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=q}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {2 fins: drives the reset tree or the count clock} 1240 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 200 0 0 {name=Nq_up model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=out}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
T {2 fins: drives the reset tree or the count clock} 1640 240 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 500 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l45 lab=eval}
C {devices/lab_pin.sym} 0 530 0 0 {name=l46 lab=vss}
C {asap7/cwire.sym} 200 500 0 0 {name=Cw2}
C {devices/lab_pin.sym} 200 470 0 0 {name=l47 lab=eval_ck}
C {devices/lab_pin.sym} 200 530 0 0 {name=l48 lab=vss}
C {asap7/cwire.sym} 400 500 0 0 {name=Cw3}
C {devices/lab_pin.sym} 400 470 0 0 {name=l49 lab=latch}
C {devices/lab_pin.sym} 400 530 0 0 {name=l50 lab=vss}
C {asap7/cwire.sym} 600 500 0 0 {name=Cw4}
C {devices/lab_pin.sym} 600 470 0 0 {name=l51 lab=latch_up}
C {devices/lab_pin.sym} 600 530 0 0 {name=l52 lab=vss}
C {asap7/cwire.sym} 800 500 0 0 {name=Cw5}
C {devices/lab_pin.sym} 800 470 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 800 530 0 0 {name=l54 lab=vss}
C {asap7/cwire.sym} 1000 500 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l55 lab=out_ck}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l56 lab=vss}
T {Retiming flip-flop, rising edge} -300 -400 0 0 0.3 0.3 {}
