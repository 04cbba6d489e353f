v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=ce}
C {devices/ipin.sym} -300 -220 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=cal16}
C {devices/opin.sym} -300 -180 0 0 {name=p7 lab=ck}
C {devices/opin.sym} -300 -160 0 0 {name=p8 lab=rstb}
C {devices/opin.sym} -300 -140 0 0 {name=p9 lab=calb}
C {asap7/nfet.sym} 0 0 0 0 {name=Nclkb_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 fin: clocks the ce flop only} 40 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=Nclkb_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {1 fin: clocks the ce flop only} 440 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=Nclk_delayed_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=clk_delayed}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {1 fin: keeps the ce flop off clk, which allows 4+4 fins} 840 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=Nclk_delayed_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=clk_delayed}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {1 fin: keeps the ce flop off clk, which allows 4+4 fins} 1240 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=Nce_inverted_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ce_inverted}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=ce}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {1 fin: static between windows} 1640 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=Nce_inverted_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=ce}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=ce_inverted}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {1 fin: static between windows} 2040 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=Nmaster_up_ce model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=ce_inverted}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=master_up}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {1 fin: ce changes once per window} 40 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 200 0 0 {name=Nmaster_up_clk model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 lab=master_up}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=clkb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 lab=master}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
T {1 fin: open while clk is high} 440 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=Nmaster_down_clk model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=master}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=clk_delayed}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=master_down}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {1 fin: open while clk is high} 840 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=Nmaster_down_ce model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=master_down}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=ce_inverted}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {1 fin: ce changes once per window} 1240 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 200 0 0 {name=Nslave_up_master model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=master}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 lab=slave_up}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
T {1 fin: ceb has half a cycle to settle} 1640 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 200 0 0 {name=Nslave_up_clk model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l45 lab=slave_up}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 lab=clk_delayed}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l47 lab=ceb}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 lab=vdd}
T {1 fin: open while clk is low} 2040 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=Nslave_down_clk model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=ceb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=clkb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=slave_down}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {1 fin: open while clk is low} 40 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 400 0 0 {name=Nslave_down_master model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 lab=slave_down}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 lab=master}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 lab=vss}
T {1 fin: ceb has half a cycle to settle} 440 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 400 0 0 {name=Nen_down_ceb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=ceb}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
T {1 fin: settles within the low half of clk} 840 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 400 0 0 {name=Nen_down_rst model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=rst}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
T {1 fin: reset gates the clock} 1240 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 400 0 0 {name=Nen_up_ceb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=ceb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l67 lab=en_up}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 lab=vdd}
T {2 fins: series pull-up, en rises a gate after reset falls} 1640 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 400 0 0 {name=Nen_up_rst model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 lab=en_up}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 lab=en}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 lab=vdd}
T {2 fins: series pull-up} 2040 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=Nck_down_clk model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=ck}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=ck_down}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {3 fins: clock edge of the whole chain, next to the output} 40 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 600 0 0 {name=Nck_down_en model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 570 0 0 {name=l77 lab=ck_down}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 420 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 lab=vss}
T {3 fins: series with the clock device} 440 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 600 0 0 {name=Nck_up_clk model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 820 630 0 0 {name=l83 lab=ck}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 lab=vdd}
T {2 fins: keeps clk within 4+4 fins, the rising ck edge is not timed} 840 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 600 0 0 {name=Nck_up_en model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 lab=ck}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=vdd}
T {1 fin: holds ck high while disabled} 1240 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 600 0 0 {name=Nrstb_down model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l89 lab=rstb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 lab=rst}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l92 lab=vss}
T {2 fins: drives the reset pull-ups of four flops} 1640 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 600 0 0 {name=Nrstb_up model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 lab=rst}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l95 lab=rstb}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 lab=vdd}
T {2 fins: drives the reset pull-ups of four flops} 2040 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 800 0 0 {name=Ncalb_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=calb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=cal16}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {1 fin: static} 40 840 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 800 0 0 {name=Ncalb_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 lab=cal16}
C {devices/lab_pin.sym} 420 830 0 0 {name=l103 lab=calb}
C {devices/lab_pin.sym} 420 800 0 0 {name=l104 lab=vdd}
T {1 fin: static} 440 840 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 1100 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l105 lab=ce_inverted}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l106 lab=vss}
C {asap7/cwire.sym} 200 1100 0 0 {name=Cw2}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l107 lab=ceb}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l108 lab=vss}
C {asap7/cwire.sym} 400 1100 0 0 {name=Cw3}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l109 lab=ck_down}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l110 lab=vss}
C {asap7/cwire.sym} 600 1100 0 0 {name=Cw4}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l111 lab=clk_delayed}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l112 lab=vss}
C {asap7/cwire.sym} 800 1100 0 0 {name=Cw5}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l113 lab=clkb}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l114 lab=vss}
C {asap7/cwire.sym} 1000 1100 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l115 lab=en}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l116 lab=vss}
C {asap7/cwire.sym} 1200 1100 0 0 {name=Cw7}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l117 lab=en_up}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l118 lab=vss}
C {asap7/cwire.sym} 1400 1100 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l119 lab=master}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l120 lab=vss}
C {asap7/cwire.sym} 1600 1100 0 0 {name=Cw9}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l121 lab=master_down}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l122 lab=vss}
C {asap7/cwire.sym} 1800 1100 0 0 {name=Cw10}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l123 lab=master_up}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l124 lab=vss}
C {asap7/cwire.sym} 0 1250 0 0 {name=Cw11}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l125 lab=slave_down}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l126 lab=vss}
C {asap7/cwire.sym} 200 1250 0 0 {name=Cw12}
C {devices/lab_pin.sym} 200 1220 0 0 {name=l127 lab=slave_up}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l128 lab=vss}
T {Divider clock gate} -300 -400 0 0 0.3 0.3 {}
