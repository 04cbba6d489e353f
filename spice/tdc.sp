* tdc
.subckt tdc vdd vss start stop win c5 c4 c3 c2 c1 c0 d5 d4 d3 d2 d1 d0 u2 u1 u0
+ t7 t6 t5 t4 t3 t2 t1 t0

* start delay: dither, then trim
Xdither vdd vss start c5 c4 c3 c2 u2 u1 u0 start_u tdc_dither
Xtrim vdd vss start_u d5 d4 d3 d2 d1 d0 start_t tdc_trim

* 2 + 2 fins on start_t, so the trim sees the 4 + 4 fins that its copy sees at the replica
Ndummy_n vss start_t vss vss nmos_lvt l=20n nfin=2 asej={fin_junction_area*2}
+ adej={fin_junction_area*2} psej={fin_junction_perimeter*2} pdej={fin_junction_perimeter*2}
Ndummy_p vdd start_t vdd vdd pmos_lvt l=20n nfin=2 asej={fin_junction_area*2}
+ adej={fin_junction_area*2} psej={fin_junction_perimeter*2} pdej={fin_junction_perimeter*2}

* delayed copies of start
Xtaps vdd vss start_t c5 c4 c3 c2 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 tdc_taps

* The stop edge passes copies of both DAC stages, so that their delay cancels against the
* start path at every corner and band. The trim copy is held at d = 41, 9 codes above
* mid-scale. At equal codes the copies, driven by p5 rather than pulse_copy, left the set-point
* 3.6 ps high at tt, the flop's latching pull-ups move its decision about 5 ps later again, and
* the sixth bit's load, even when off, delays the copy about 2.7 ps more than the start path.
Xstop_dither vdd vss stop c5 c4 c3 c2 vdd vss vss stop_u tdc_dither
Xstop_trim vdd vss stop_u vdd vss vdd vss vss vdd stop_t tdc_trim

* stop replica and flop clock
Xstop vdd vss stop_t win c5 c4 c3 c2 c1 c0 clk tdc_stop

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
Cw_start_u start_u vss {cwire*cap_scale}
Cw_start_t start_t vss {cwire*cap_scale}
Cw_stop_u stop_u vss {cwire*cap_scale}
Cw_stop_t stop_t vss {cwire*cap_scale}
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
