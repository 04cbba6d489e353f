* divider: four TSPC 2/3 cells, N = 8 to 31

.subckt divider vdd vss clk ce n4 n3 n2 n1 n0 rst cal16 dout q3 q2 q1 q0

* clock gate and static inputs
Xclock vdd vss clk ce rst cal16 ck rstb calb div_clock

* 2/3 chain, each cell clocked by the previous cell's pb
Xcell0 vdd vss ck n0 calb mb1 rst rstb q0 mb0 tspc23_first
Xcell1 vdd vss q0 n1 calb mb2 rst rstb q1 mb1 tspc23
Xcell2 vdd vss q1 n2 calb n4 cal16 mb3 rst rstb q2 mb2 tspc23_ext
Xcell3 vdd vss q2 n3 calb rst rstb q3 mb3 tspc23_last

* output flop, a copy of the cell 0 modulus flop that resets low
Xout vdd vss ck q0 mb1 rst dout div_dout

* wire loads
Cw_ck ck vss {cwire*cap_scale}
Cw_rstb rstb vss {cwire*cap_scale}
Cw_calb calb vss {cwire*cap_scale}
Cw_mb1 mb1 vss {cwire*cap_scale}
Cw_mb2 mb2 vss {cwire*cap_scale}
Cw_mb3 mb3 vss {cwire*cap_scale}
Cw_q0 q0 vss {cwire*cap_scale}
Cw_q1 q1 vss {cwire*cap_scale}
Cw_q2 q2 vss {cwire*cap_scale}
.ends
