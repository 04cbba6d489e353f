v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=pb}
C {devices/ipin.sym} -300 -220 0 0 {name=p5 lab=modinb}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=rst}
C {devices/opin.sym} -300 -180 0 0 {name=p7 lab=dout}
C {asap7/nfet.sym} 0 0 0 0 {name=Nd_latch_clk model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=d_latch}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=d_latch_clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: discharges d_latch within the clock-high half} 40 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=Nd_latch_pb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=d_latch_clk}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {2 fins: pb arrives one inverter after p} 440 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=Nd_latch_mod model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=d_latch_clk}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=modinb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {1 fin: modinb settles a whole cycle ahead} 840 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=Nd_up_pb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=d_up}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {2 fins: series pull-up} 1240 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 0 0 0 {name=Nd_up_mod model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=d_up}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=modinb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=d_latch}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {2 fins: series pull-up} 1640 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=Nd_eval_clk model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=d_eval_clk}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {2 fins: charges d_eval right after the clock falls} 2040 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=Nd_eval_up model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=d_eval_clk}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=d_latch}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=d_eval}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {2 fins: series with the clock device} 40 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 200 0 0 {name=Nd_eval_pre model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 lab=d_eval}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {1 fin: predischarge has half a cycle} 440 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 200 0 0 {name=Nd_out_clk model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=d_out_clk}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
T {2 fins: clock side of the output pull-up, limits the glitch} 840 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=Nd_out_up model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=d_out_clk}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=d_eval}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=dout}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
T {2 fins: output pull-up} 1240 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 200 0 0 {name=Nd_out_down model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 lab=dout}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=d_eval}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vss}
T {2 fins: fast output fall, wins over the glitch} 1640 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 200 0 0 {name=Nd_reset model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l45 lab=dout}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 lab=rst}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {1 fin: holds dout low in reset} 2040 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=Ndoutb_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=doutb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=dout}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {1 fin: keeper feedback only} 40 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 400 0 0 {name=Ndoutb_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 lab=dout}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 lab=doutb}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 lab=vdd}
T {1 fin: keeper feedback only} 440 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 400 0 0 {name=Ndout_keep_down model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 lab=dout}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=doutb}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 lab=dout_keep}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
T {1 fin rvt: holds dout low while the clock is high} 840 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 400 0 0 {name=Ndout_keep_clk model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 lab=dout_keep}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
T {1 fin rvt: keeper off while the output is driven} 1240 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 400 0 0 {name=Ndout_keep_up model=pmos_rvt l=60n nfin=1}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=doutb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l67 lab=dout}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 lab=vdd}
T {1 fin rvt 60n: weak, loses to the output pull-down} 1640 440 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 700 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l69 lab=d_eval}
C {devices/lab_pin.sym} 0 730 0 0 {name=l70 lab=vss}
C {asap7/cwire.sym} 200 700 0 0 {name=Cw2}
C {devices/lab_pin.sym} 200 670 0 0 {name=l71 lab=d_eval_clk}
C {devices/lab_pin.sym} 200 730 0 0 {name=l72 lab=vss}
C {asap7/cwire.sym} 400 700 0 0 {name=Cw3}
C {devices/lab_pin.sym} 400 670 0 0 {name=l73 lab=d_latch}
C {devices/lab_pin.sym} 400 730 0 0 {name=l74 lab=vss}
C {asap7/cwire.sym} 600 700 0 0 {name=Cw4}
C {devices/lab_pin.sym} 600 670 0 0 {name=l75 lab=d_latch_clk}
C {devices/lab_pin.sym} 600 730 0 0 {name=l76 lab=vss}
C {asap7/cwire.sym} 800 700 0 0 {name=Cw5}
C {devices/lab_pin.sym} 800 670 0 0 {name=l77 lab=d_out_clk}
C {devices/lab_pin.sym} 800 730 0 0 {name=l78 lab=vss}
C {asap7/cwire.sym} 1000 700 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l79 lab=d_up}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l80 lab=vss}
C {asap7/cwire.sym} 1200 700 0 0 {name=Cw7}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l81 lab=dout_keep}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l82 lab=vss}
C {asap7/cwire.sym} 1400 700 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l83 lab=doutb}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l84 lab=vss}
T {Divider output flop} -300 -400 0 0 0.3 0.3 {}
