v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=n}
C {devices/ipin.sym} -300 -220 0 0 {name=p5 lab=calb}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} -300 -180 0 0 {name=p7 lab=rstb}
C {devices/opin.sym} -300 -160 0 0 {name=p8 lab=pb}
C {devices/opin.sym} -300 -140 0 0 {name=p9 lab=mb}
C {asap7/nfet.sym} 0 0 0 0 {name=Np_latch_clk model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=p_latch}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=p_latch_clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 fins rvt: leaks less than the pull-up, so a floating high stays high} 40 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=Np_latch_p model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=p_latch_clk}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=p}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {1 fins: toggle path} 440 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=Np_swallow_m model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=p_latch_clk}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=p_swallow_1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {1 fins: swallow path has a whole cycle to settle} 840 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=Np_swallow_n model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=p_swallow_1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=p_swallow_2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {1 fins: programme bit in the swallow stack} 1240 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 0 0 0 {name=Np_swallow_cal model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=p_swallow_2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=calb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {1 fins: cal16 blocks the swallow} 1640 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=Np_up_p model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=p}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=p_up}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {1 fins: pull-up in series with the parallel gates} 2040 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=Np_up_m model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=p_up}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=m}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=p_latch}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {1 fin: any one of the three opens the pull-up} 40 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 200 0 0 {name=Np_up_n model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 lab=p_up}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=n}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 lab=p_latch}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
T {1 fin: static programme bit} 440 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 200 0 0 {name=Np_up_cal model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=p_up}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=calb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=p_latch}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
T {1 fin: static calibration bit} 840 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=Np_eval_clk model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=p_eval_clk}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
T {1 fins: charges p_eval right after the clock falls} 1240 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 200 0 0 {name=Np_eval_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 lab=p_eval_clk}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 lab=p_latch}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 lab=p_eval}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
T {1 fins: series with the clock device} 1640 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 200 0 0 {name=Np_eval_pre model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l45 lab=p_eval}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {1 fin rvt: leaks less than the pull-up, so a floating high stays high} 2040 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=Np_eval_keep model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=p_eval}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=p}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=p_eval_keep}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {1 fin rvt: holds a low while the clock is low} 40 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 400 0 0 {name=Np_eval_keep_latch model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 lab=p_eval_keep}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 lab=p_latch}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 lab=vss}
T {1 fin rvt: off while the node should rise, so no fight} 440 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 400 0 0 {name=Np_out_clk model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 lab=ck}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 lab=p_out_clk}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 lab=vdd}
T {1 fins: clock side of the output pull-up, limits the glitch} 840 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 400 0 0 {name=Np_out_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 lab=p_out_clk}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=p_eval}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 lab=p}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 lab=vdd}
T {1 fins: output pull-up} 1240 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 400 0 0 {name=Np_out_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l65 lab=p}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=p_eval}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
T {1 fins: fast output fall, wins over the glitch} 1640 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 400 0 0 {name=Np_reset model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 lab=p}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {1 fin: only fights the keeper, the clock is high in reset} 2040 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=Npb_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=pb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=p}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {1 fins: drives the next cell's clock and q} 40 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 600 0 0 {name=Npb_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 lab=p}
C {devices/lab_pin.sym} 420 630 0 0 {name=l79 lab=pb}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 lab=vdd}
T {1 fins: drives the next cell's clock and q} 440 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 600 0 0 {name=Np_keep_down model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 570 0 0 {name=l81 lab=p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 lab=pb}
C {devices/lab_pin.sym} 820 630 0 0 {name=l83 lab=p_keep}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
T {1 fin rvt: holds p low while the clock is high} 840 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 600 0 0 {name=Np_keep_clk model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 lab=p_keep}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=ck}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
T {1 fin rvt: keeper off while the output is driven} 1240 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 600 0 0 {name=Np_keep_up model=pmos_rvt l=60n nfin=1}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 lab=pb}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l91 lab=p}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l92 lab=vdd}
T {1 fin rvt 60n: weak, loses to the output pull-down} 1640 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 600 0 0 {name=Nm_latch_clk model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l93 lab=m_latch}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 lab=ck}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l95 lab=m_latch_clk}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 lab=vss}
T {1 fin rvt: leaks less than the pull-up} 2040 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 800 0 0 {name=Nm_latch_pb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=m_latch_clk}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=pb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {1 fin: eighth-rate cell} 40 840 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 800 0 0 {name=Nm_up_pb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 lab=pb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l103 lab=m_latch}
C {devices/lab_pin.sym} 420 800 0 0 {name=l104 lab=vdd}
T {1 fin: eighth-rate cell} 440 840 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 800 0 0 {name=Nm_eval_clk model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l106 lab=ck}
C {devices/lab_pin.sym} 820 830 0 0 {name=l107 lab=m_eval_clk}
C {devices/lab_pin.sym} 820 800 0 0 {name=l108 lab=vdd}
T {1 fins: charges m_eval right after the clock falls} 840 840 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 800 0 0 {name=Nm_eval_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l109 lab=m_eval_clk}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l110 lab=m_latch}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l111 lab=m_eval}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l112 lab=vdd}
T {1 fins: series with the clock device} 1240 840 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1600 800 0 0 {name=Nm_eval_pre model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l113 lab=m_eval}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l114 lab=ck}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l116 lab=vss}
T {1 fin rvt: leaks less than the pull-up, so a floating high stays high} 1640 840 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 800 0 0 {name=Nm_eval_keep model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l117 lab=m_eval}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l118 lab=m}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l119 lab=m_eval_keep}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l120 lab=vss}
T {1 fin rvt: holds a low while the clock is low} 2040 840 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=Nm_eval_keep_latch model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l121 lab=m_eval_keep}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=m_latch}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
T {1 fin rvt: off while the node should rise, so no fight} 40 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 1000 0 0 {name=Nm_out_clk model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 970 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 lab=ck}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l127 lab=m_out_clk}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l128 lab=vdd}
T {1 fins: clock side of the output pull-up, limits the glitch} 440 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 1000 0 0 {name=Nm_out_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 970 0 0 {name=l129 lab=m_out_clk}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l130 lab=m_eval}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l131 lab=m}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l132 lab=vdd}
T {1 fins: output pull-up} 840 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1000 0 0 {name=Nm_out_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l133 lab=m}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l134 lab=m_eval}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l136 lab=vss}
T {1 fins: fast output fall, wins over the glitch} 1240 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1600 1000 0 0 {name=Nm_reset model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l138 lab=rstb}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l139 lab=m}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l140 lab=vdd}
T {1 fin: only fights the keeper, the clock is high in reset} 1640 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 1000 0 0 {name=Nmb_down model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l141 lab=mb}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l142 lab=m}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l144 lab=vss}
T {1 fin: drives the previous cell's modulus input} 2040 1040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=Nmb_up model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=m}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l147 lab=mb}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l148 lab=vdd}
T {1 fin: drives the previous cell's modulus input} 40 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 1200 0 0 {name=Nm_keep_down model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l149 lab=m}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l150 lab=mb}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l151 lab=m_keep}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l152 lab=vss}
T {1 fin rvt: holds m low while the clock is high} 440 1240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 1200 0 0 {name=Nm_keep_clk model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l153 lab=m_keep}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l154 lab=ck}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l156 lab=vss}
T {1 fin rvt: keeper off while the output is driven} 840 1240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 1200 0 0 {name=Nm_keep_up model=pmos_rvt l=60n nfin=1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l158 lab=mb}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l159 lab=m}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l160 lab=vdd}
T {1 fin rvt 60n: weak, loses to the output pull-down} 1240 1240 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 1500 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l161 lab=m}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l162 lab=vss}
C {asap7/cwire.sym} 200 1500 0 0 {name=Cw2}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l163 lab=m_eval}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l164 lab=vss}
C {asap7/cwire.sym} 400 1500 0 0 {name=Cw3}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l165 lab=m_eval_clk}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l166 lab=vss}
C {asap7/cwire.sym} 600 1500 0 0 {name=Cw4}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l167 lab=m_eval_keep}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l168 lab=vss}
C {asap7/cwire.sym} 800 1500 0 0 {name=Cw5}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l169 lab=m_keep}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l170 lab=vss}
C {asap7/cwire.sym} 1000 1500 0 0 {name=Cw6}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l171 lab=m_latch}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l172 lab=vss}
C {asap7/cwire.sym} 1200 1500 0 0 {name=Cw7}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l173 lab=m_latch_clk}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l174 lab=vss}
C {asap7/cwire.sym} 1400 1500 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l175 lab=m_out_clk}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l176 lab=vss}
C {asap7/cwire.sym} 1600 1500 0 0 {name=Cw9}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l177 lab=p}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l178 lab=vss}
C {asap7/cwire.sym} 1800 1500 0 0 {name=Cw10}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l179 lab=p_eval}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l180 lab=vss}
C {asap7/cwire.sym} 0 1650 0 0 {name=Cw11}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l181 lab=p_eval_clk}
C {devices/lab_pin.sym} 0 1680 0 0 {name=l182 lab=vss}
C {asap7/cwire.sym} 200 1650 0 0 {name=Cw12}
C {devices/lab_pin.sym} 200 1620 0 0 {name=l183 lab=p_eval_keep}
C {devices/lab_pin.sym} 200 1680 0 0 {name=l184 lab=vss}
C {asap7/cwire.sym} 400 1650 0 0 {name=Cw13}
C {devices/lab_pin.sym} 400 1620 0 0 {name=l185 lab=p_keep}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l186 lab=vss}
C {asap7/cwire.sym} 600 1650 0 0 {name=Cw14}
C {devices/lab_pin.sym} 600 1620 0 0 {name=l187 lab=p_latch}
C {devices/lab_pin.sym} 600 1680 0 0 {name=l188 lab=vss}
C {asap7/cwire.sym} 800 1650 0 0 {name=Cw15}
C {devices/lab_pin.sym} 800 1620 0 0 {name=l189 lab=p_latch_clk}
C {devices/lab_pin.sym} 800 1680 0 0 {name=l190 lab=vss}
C {asap7/cwire.sym} 1000 1650 0 0 {name=Cw16}
C {devices/lab_pin.sym} 1000 1620 0 0 {name=l191 lab=p_out_clk}
C {devices/lab_pin.sym} 1000 1680 0 0 {name=l192 lab=vss}
C {asap7/cwire.sym} 1200 1650 0 0 {name=Cw17}
C {devices/lab_pin.sym} 1200 1620 0 0 {name=l193 lab=p_swallow_1}
C {devices/lab_pin.sym} 1200 1680 0 0 {name=l194 lab=vss}
C {asap7/cwire.sym} 1400 1650 0 0 {name=Cw18}
C {devices/lab_pin.sym} 1400 1620 0 0 {name=l195 lab=p_swallow_2}
C {devices/lab_pin.sym} 1400 1680 0 0 {name=l196 lab=vss}
C {asap7/cwire.sym} 1600 1650 0 0 {name=Cw19}
C {devices/lab_pin.sym} 1600 1620 0 0 {name=l197 lab=p_up}
C {devices/lab_pin.sym} 1600 1680 0 0 {name=l198 lab=vss}
T {Last TSPC 2/3 cell, modulus input tied active} -300 -400 0 0 0.3 0.3 {}
