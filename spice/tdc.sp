* tdc
.subckt tdc vdd vss start stop win c5 c4 c3 c2 c1 c0 t7 t6 t5 t4 t3 t2 t1 t0

* delayed copies of start
Xtaps vdd vss start c5 c4 c3 c2 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 tdc_taps

* stop replica and flop clock
Xstop vdd vss stop win c5 c4 c3 c2 c1 c0 clk tdc_stop

* one flop a tap
Xflop0 vdd vss tap0 clk t0 tdc_flop
Xflop1 vdd vss tap1 clk t1 tdc_flop
Xflop2 vdd vss tap2 clk t2 tdc_flop
Xflop3 vdd vss tap3 clk t3 tdc_flop
Xflop4 vdd vss tap4 clk t4 tdc_flop
Xflop5 vdd vss tap5 clk t5 tdc_flop
Xflop6 vdd vss tap6 clk t6 tdc_flop
Xflop7 vdd vss tap7 clk t7 tdc_flop

* wire loads
Cw_clk clk vss {cwire*cap_scale}
Cw_tap0 tap0 vss {cwire*cap_scale}
Cw_tap1 tap1 vss {cwire*cap_scale}
Cw_tap2 tap2 vss {cwire*cap_scale}
Cw_tap3 tap3 vss {cwire*cap_scale}
Cw_tap4 tap4 vss {cwire*cap_scale}
Cw_tap5 tap5 vss {cwire*cap_scale}
Cw_tap6 tap6 vss {cwire*cap_scale}
Cw_tap7 tap7 vss {cwire*cap_scale}
.ends
